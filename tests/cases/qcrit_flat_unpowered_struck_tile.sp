* The flat tile with the struck cell's pull-up sources on a net of their own
.subckt botkeep_tile wwl0 rwl0 bl0 bl1 blb0 blb1 rbl0 rbl1 strike_q strike_qb vdd vss
X0 xcell_0_0_read_mid strike_qb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26
+ l=0.25 ad=0.37 as=0.37 pd=3.10 ps=3.10
X1 xdummy_m1_0_read_mid dummy_qb_m1_0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.10 ps=3.10
X2 dummy_qb_m1_0 dummy_q_m1_0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
X3 vdd vss dummy_qb_m1_0 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94
X4 strike_qb strike_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
X5 blb0 wwl0 strike_qb vss sky130_fd_pr__nfet_01v8_lvt w=1.68
+ l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94
X6 qb_0_1 q_0_1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
X7 qb_0_1 q_0_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
X8 vss qb_0_1 q_0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
X9 blb1 wwl0 qb_0_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94
X10 dummy_qb_m1_0 dummy_q_m1_0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X11 dummy_q_m1_0 vss vdd vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94
X12 q_0_1 wwl0 bl1 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94
X13 strike_qb strike_q xcell_0_0_source vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
X14 rbl1 rwl0 xcell_0_1_read_mid vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.10 ps=3.10
X15 strike_qb strike_q sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X16 vdd dummy_qb_m1_0 dummy_q_m1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
X17 vss strike_qb strike_q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
X18 xcell_0_0_source strike_qb strike_q vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
X19 vdd vss xdummy_m1_0_read_mid vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.10 ps=3.10
X20 xcell_0_1_read_mid qb_0_1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26
+ l=0.25 ad=0.37 as=0.37 pd=3.10 ps=3.10
X21 dummy_qb_m1_0 dummy_q_m1_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
X22 vdd qb_0_1 q_0_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
X23 strike_q wwl0 bl0 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94
X24 qb_0_1 q_0_1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X25 vss dummy_qb_m1_0 dummy_q_m1_0 vss sky130_fd_pr__nfet_01v8 w=0.42
+ l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
X26 rbl0 rwl0 xcell_0_0_read_mid vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.10 ps=3.10
C0 q_0_1 bl1 1.56e-16
C1 dummy_qb_m1_0 vss 2.1e-16
C2 wwl0 rwl0 7.9e-17
.ends botkeep_tile
