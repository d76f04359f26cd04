* Read sense inverter, output latch and output driver for one bit
.subckt botkeep_sense rbl rclk pch asleep vact q vdd vss

* SENSE INVERTER
* The lvt PMOS is about nine times the NMOS at ss, so the trip point sits near 0.7 vdd at ss and
* 0.9 vdd at fs, where the PMOS is fast. A weaker NMOS lost to the PMOS's leakage with rbl at vdd
* at fs. sensed is reset in precharge, so it never has to recover; both devices are wide for
* matching.
xsense_p sensed rbl vact vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
xsense_n sensed rbl vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xreset   sensed pch vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclamp_sensed sensed asleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsensed_bar_p sensed_bar sensed vact vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsensed_bar_n sensed_bar sensed vss  vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94

* RBL KEEPER
* Holds a one on rbl through a high phase of any length against the leak of the 15 unselected read
* stacks, 0.30 nA at sf 70 C, which the off precharge PMOS does not make up there. A standard
* threshold PMOS runs below threshold at 0.6 V, so it is strong hot, where the stacks leak, and weak
* cold, where reads are slow. In the keeper bench rbl settles 5.5 mV below vdd at sf 70 C, and the
* keeper draws at most 0.8 nA against the read stack's 272 nA at fs 0 C. The lvt keeper before it
* (0.42 x 4 um) drew 57 nA there, put eight times this gate on sensed, and slowed reads by 15 ns.
xkeeper rbl sensed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SET ONE
* pull_up_gate = NAND(rclk, sensed_bar) on vdd; its inputs are low in sleep, so its
* lvt PMOS are on there and cost no leakage
xset_p1 pull_up_gate rclk       vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xset_p2 pull_up_gate sensed_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xset_n1 pull_up_gate rclk set_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xset_n2 set_mid sensed_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT DRIVER
* q holds through sleep on vdd. A long lvt pull-up keeps its current as q rises, where a short
* pfet_01v8 loses most of it to DIBL. It is weakest at sf 0 C, where 3 um sets q in 89 ns at
* 0.6 V (sense bench) and 1.5 um took 160 ns; it leaks about 0.7 nA at ff 70 C with q low.
xout_p q pull_up_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* sensed drives the pull-down stack itself, a stage sooner than a gate would; rclk at the
* bottom arrives first and keeps a sense node that rises outside a read away from q
xout_n1 q sensed out_mid vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xout_n2 out_mid rclk vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58

* KEEPER
* q_bar carries only small gates, so the forward inverter follows q within tens of ns at ss 0 C
xkeep_fwd_p q_bar q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeep_fwd_n q_bar q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
* weak back PMOS, which the 3 um pull-down stack overrides at every corner
xkeep_back_p q q_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The back NMOS stack lets go of q whenever the pull-up drives it: its foot is gated by
* pull_up_gate, so no ratio decides a read of a one. A ratioed stack held q at 0.02 V at sf 0 C,
* where the lvt pull-up is about nine times weaker than at tt and nfet_01v8 three times stronger.
* It is a stack because nfet_01v8 gets stronger with length up to about 1 um.
xkeep_back_n1 q q_bar keep_mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeep_back_n2 keep_mid1 q_bar keep_mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeep_back_n3 keep_mid2 pull_up_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends botkeep_sense
