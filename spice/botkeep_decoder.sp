* Row decoder: address latches, NOR2 predecoders, a NAND2 row select and NOR2 wordline drivers
.subckt botkeep_decoder pchb pch wclkb rclkb vact a0 a1 a2 a3
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd vss

* ADDRESS LATCHES
xlatch0 a0 pchb pch address0 address0_bar vact vdd vss decoder_latch
xlatch1 a1 pchb pch address1 address1_bar vact vdd vss decoder_latch
xlatch2 a2 pchb pch address2 address2_bar vact vdd vss decoder_latch
xlatch3 a3 pchb pch address3 address3_bar vact vdd vss decoder_latch

* PREDECODERS
* active high; low_k is true when a1 a0 equals k
xlow0 address1     address0     low0 vact vdd vss decoder_nor2_small
xlow1 address1     address0_bar low1 vact vdd vss decoder_nor2_small
xlow2 address1_bar address0     low2 vact vdd vss decoder_nor2_small
xlow3 address1_bar address0_bar low3 vact vdd vss decoder_nor2_small
xhigh0 address3     address2     high0 vact vdd vss decoder_nor2_small
xhigh1 address3     address2_bar high1 vact vdd vss decoder_nor2_small
xhigh2 address3_bar address2     high2 vact vdd vss decoder_nor2_small
xhigh3 address3_bar address2_bar high3 vact vdd vss decoder_nor2_small

* ROWS
xrow0  low0 high0 wclkb rclkb wwl0  rwl0  vact vdd vss decoder_row
xrow1  low1 high0 wclkb rclkb wwl1  rwl1  vact vdd vss decoder_row
xrow2  low2 high0 wclkb rclkb wwl2  rwl2  vact vdd vss decoder_row
xrow3  low3 high0 wclkb rclkb wwl3  rwl3  vact vdd vss decoder_row
xrow4  low0 high1 wclkb rclkb wwl4  rwl4  vact vdd vss decoder_row
xrow5  low1 high1 wclkb rclkb wwl5  rwl5  vact vdd vss decoder_row
xrow6  low2 high1 wclkb rclkb wwl6  rwl6  vact vdd vss decoder_row
xrow7  low3 high1 wclkb rclkb wwl7  rwl7  vact vdd vss decoder_row
xrow8  low0 high2 wclkb rclkb wwl8  rwl8  vact vdd vss decoder_row
xrow9  low1 high2 wclkb rclkb wwl9  rwl9  vact vdd vss decoder_row
xrow10 low2 high2 wclkb rclkb wwl10 rwl10 vact vdd vss decoder_row
xrow11 low3 high2 wclkb rclkb wwl11 rwl11 vact vdd vss decoder_row
xrow12 low0 high3 wclkb rclkb wwl12 rwl12 vact vdd vss decoder_row
xrow13 low1 high3 wclkb rclkb wwl13 rwl13 vact vdd vss decoder_row
xrow14 low2 high3 wclkb rclkb wwl14 rwl14 vact vdd vss decoder_row
xrow15 low3 high3 wclkb rclkb wwl15 rwl15 vact vdd vss decoder_row
.ends botkeep_decoder

* Transparent while pchb is low. Nothing here holds through sleep, so it sits on vact.
* The input is buffered on vact, so the closed pass gate never sees a level above its gate.
.subckt decoder_latch d pchb pch q q_bar vact vdd vss
xin_p d_bar d vact vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin_n d_bar d vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpass_n d_bar pch  node vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpass_p d_bar pchb node vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrue_p q node vact vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrue_n q node vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbar_p q_bar q vact vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbar_n q_bar q vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
* clocked feedback, off while the latch is transparent
xhold_n1 node q hold_n_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhold_n2 hold_n_mid pchb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhold_p1 node q hold_p_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_p2 hold_p_mid pch vact vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends decoder_latch

* Predecoder NOR2; the lvt PMOS carries about four times the NMOS current a um, so the series pair needs no upsizing
.subckt decoder_nor2_small a b y vact vdd vss
xp1 mid a vact vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 y   b mid  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1 y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 y b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends decoder_nor2_small

* One row: select_bar = NAND(low, high); each wordline = NOR(select_bar, clock_bar).
* The wordline clocks are high in sleep, so the NOR's NMOS holds both wordlines low with vact off.
.subckt decoder_row low high wclkb rclkb wwl rwl vact vdd vss
xselect_p1 select_bar low  vact vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xselect_p2 select_bar high vact vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xselect_n1 select_bar low  select_mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect_n2 select_mid high vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* write wordline: about 120 fF of gates and wire
xwrite_p1 write_mid select_bar vact vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwrite_p2 wwl wclkb write_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwrite_n1 wwl select_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwrite_n2 wwl wclkb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
* read wordline: about 35 fF
xread_p1 read_mid select_bar vact vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xread_p2 rwl rclkb read_mid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xread_n1 rwl select_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xread_n2 rwl rclkb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends decoder_row
