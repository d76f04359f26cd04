* 8T bit cell with a MIM coupling capacitor between its storage nodes
.subckt botkeep_bitcell wwl rwl bl blb rbl q qb vcell vdd vss

* LATCH
* W L near 0.2 um2 keeps sigma(Vth) near 15 mV, which sets the critical-charge spread. The narrow
* pull-down lets the source-follower access lift the rising node early in a write.
xpull_down_q  q  qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpull_down_qb qb q  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* A long lvt device has no DIBL, so it keeps its current as the written high node rises. It charges
* node and MIM to 0.9 vdd within the cycle at ss 0 C, also with mismatch, where pfet_01v8 at 0.20 um
* needs several us. It leaks about 180 pA at ff 70 C.
xpull_up_q  q  qb vcell vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpull_up_qb qb q  vcell vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WRITE ACCESS
* lvt at 0.25 um leaves the rising node high after the source-follower phase; the width moves
* the MIM charge (about 11 fC) to the crossing within the write budget at ss and fs 0 C
xaccess_q  bl  wwl q  vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94
xaccess_qb blb wwl qb vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94

* READ BUFFER
* rbl discharges when qb is high, so a read never loads q or qb beyond a gate. The width covers
* the weakest of 256 cells within the read budget at ss 0 C.
xread_data   read_mid qb  vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.10 ps=3.10
xread_access rbl      rwl read_mid vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.10 ps=3.10

* COUPLING CAPACITOR
* top plate first, on qb; about 9.2 fF at the 2 x 2 um minimum
xcouple qb q sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends botkeep_bitcell
