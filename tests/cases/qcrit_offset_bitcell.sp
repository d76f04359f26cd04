* 8T bit cell with the pull-down of q at half width, for the critical-charge offset test
.subckt botkeep_bitcell wwl rwl bl blb rbl q qb vdd vss

* LATCH
* W L near 0.2 um2 keeps sigma(Vth) near 15 mV, which sets the critical-charge spread
xpull_down_q  q  qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpull_down_qb qb q  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
* long enough to hold standby leakage down, wide enough to restore the written high node
xpull_up_q  q  qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull_up_qb qb q  vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WRITE ACCESS
* lvt at 0.25 um leaves the rising node high after the source-follower phase
xaccess_q  bl  wwl q  vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68
xaccess_qb blb wwl qb vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68

* READ BUFFER
* rbl discharges when qb is high, so a read never loads q or qb beyond a gate
xread_data   read_mid qb  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xread_access rbl      rwl read_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26

* COUPLING CAPACITOR
* top plate first, on qb; about 9.2 fF at the 2 x 2 um minimum
xcouple qb q sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends botkeep_bitcell
