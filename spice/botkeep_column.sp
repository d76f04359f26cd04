* One column: data latch, precharge, bitline keepers and write drivers
.subckt botkeep_column pchb pch wclk d bl blb rbl vact vdd vss

* DATA LATCH
* transparent while pchb is low; on vact, since it holds nothing through sleep
* The input is buffered on vact first. The pass gate's PMOS gate, pchb, rises only to vact, and
* with d straight from vdd that PMOS stayed slightly on and flipped the closed latch at fs.
xin_p d_bar d vact vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin_n d_bar d vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpass_n d_bar pch  d_node vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpass_p d_bar pchb d_node vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdata_p data d_node vact vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdata_n data d_node vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdata_bar_p data_bar data vact vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdata_bar_n data_bar data vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
* clocked feedback, off while the latch is transparent, so it needs no ratio against the pass gate
xhold_n1 d_node data hold_n_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhold_n2 hold_n_mid pchb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhold_p1 d_node data hold_p_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_p2 hold_p_mid pch vact vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PRECHARGE
* on through sleep, so lvt costs no leakage; off only in the high phase
xprecharge_bl  bl  pchb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprecharge_blb blb pchb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprecharge_rbl rbl pchb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BITLINE KEEPERS
* the undriven bitline stays at vdd while the other one falls, so both access devices write
xkeep_bl  bl  blb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xkeep_blb blb bl  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* WRITE DRIVERS
* lvt at 0.25 um gives twice the current of 0.15 um at a quarter of the leakage
* 6 um, not 4: at fs under mismatch the weakest cell's crossing follows the bitline's fall, and
* 4 um left one sample of the whole macro at 182 ns ("Write time under mismatch on the extracted array")
xdrive_bl   bl  wclk drive_bl_mid  vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xselect_bl  drive_bl_mid  data_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdrive_blb  blb wclk drive_blb_mid vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xselect_blb drive_blb_mid data     vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends botkeep_column
