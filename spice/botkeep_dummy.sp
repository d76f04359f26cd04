* Dummy cell of the ring: the bit cell's devices and MIM with its latch unpowered
.subckt botkeep_dummy wwl rwl bl blb rbl q qb vcell vdd vss

* LATCH
xpull_down_q  q  qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpull_down_qb qb q  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The pull-up drains are not joined to the storage nodes, so the latch draws nothing from vcell
* in sleep. q and qb sit at vss through off devices, and each drain follows vcell through its
* pull-up, which q and qb keep on.
xpull_up_q  pull_up_q  qb vcell vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpull_up_qb pull_up_qb q  vcell vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WRITE ACCESS
xaccess_q  bl  wwl q  vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94
xaccess_qb blb wwl qb vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94

* READ BUFFER
xread_data   read_mid qb  vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.10 ps=3.10
xread_access rbl      rwl read_mid vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.10 ps=3.10

* COUPLING CAPACITOR
xcouple qb q sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends botkeep_dummy
