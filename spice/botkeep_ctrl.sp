* Control: sleep, ce and we latches, vact header, clocks, precharge and the replica wordline
.subckt botkeep_ctrl clk ce we sleep pchb pch wclk wclkb rclk rclkb asleep vact vdd vss

* RULE FOR RAILS
* A gate whose PMOS is off in sleep sits on vact, where the header cuts its leakage.
* A gate whose output is high in sleep sits on vdd and may use lvt, since its PMOS is on there.
* lvt PMOS off the access path are 0.5 um long, which leaks a ninth of 0.35 um at tt and keeps
* active power inside its budget.

* CLOCK INPUT
* on vact, so clk parked high or low in sleep meets no off PMOS on a live rail; the wordline
* clock gates take clk directly, which saves two stages on every access
xclock_bar_p clock_bar clk vact vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xclock_bar_n clock_bar clk vss  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SLEEP LATCH
* on vdd, since it holds through sleep; transparent while clk is low, like the other input latches,
* so a sleep edge never acts as a clock edge and never cuts an access short. Its PMOS side takes
* clk itself and its NMOS side open = NOR(pchb, clk), so only this small gate sees a clock that
* runs in sleep.
xopen_p1 open_mid clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xopen_p2 open pchb open_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xopen_n1 open pchb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xopen_n2 open clk vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
* clocked input inverter; the sleep PMOS is off through sleep, so it is long
xsleep_in_p1 sleep_in_p_mid sleep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsleep_in_p2 sleep_node_bar clk sleep_in_p_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsleep_in_n2 sleep_node_bar open sleep_in_n_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsleep_in_n1 sleep_in_n_mid sleep vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsleep_node_p sleep_node sleep_node_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsleep_node_n sleep_node sleep_node_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
* clocked feedback, off while the latch is transparent
xsleep_hold_p1 sleep_node_bar sleep_node sleep_hold_p_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsleep_hold_p2 sleep_hold_p_mid open vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsleep_hold_n1 sleep_node_bar sleep_node sleep_hold_n_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsleep_hold_n2 sleep_hold_n_mid clk vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
* asleep drives the header, the vact drain and the clamps. Its NMOS is wide for a quick wake-up
* through the header's gate, and its PMOS wide so that vact drains within 8 us at ss. The PMOS of
* asleep_bar is off through sleep, so it is long.
xasleep_bar_p asleep_bar sleep_node vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xasleep_bar_n asleep_bar sleep_node vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xasleep_p asleep asleep_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xasleep_n asleep asleep_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CE LATCH
* on vdd; transparent while clk and pchb are both low and the macro is awake. ce_enable =
* NOR(pchb, clk, sleep_node) closes it at every rising edge whatever vact does, and holds it
* closed in sleep, so a running clock does not swing it there. Its clk and sleep PMOS are off in
* sleep, at one clock level or the other, so they are long and wide; at their old 0.42 um width the
* latch did not open within the low phase at ss. The inverter to ce_pass_bar is off only while the
* latch is open, never in sleep, so it can be short and light. The pass PMOS is long, because ce
* may be driven high against a low ce_node through sleep.
xce_enable_p1 ce_enable_mid clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xce_enable_p3 ce_enable_mid2 sleep_node ce_enable_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xce_enable_p2 ce_enable pchb ce_enable_mid2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xce_enable_n1 ce_enable pchb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xce_enable_n2 ce_enable clk vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xce_enable_n3 ce_enable sleep_node vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xce_pass_bar_p ce_pass_bar ce_enable vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xce_pass_bar_n ce_pass_bar ce_enable vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xce_pass_n ce ce_enable ce_node vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xce_pass_p ce ce_pass_bar ce_node vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The clock gates take a fast copy of the latched ce, forced low in sleep by the fast copy of the
* latched sleep, so the first rising edge after sleep is entered is already gated.
xce_fast_bar_p ce_fast_bar ce_node vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xce_fast_bar_n ce_fast_bar ce_node vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xce_on_p1 ce_on_mid sleep_node vact vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xce_on_p2 ce_on ce_fast_bar ce_on_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xce_on_n1 ce_on ce_fast_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xce_on_n2 ce_on sleep_node vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
* clocked feedback from the fast copy, off while the latch is transparent; its PMOS pair is off
* in sleep, so one of them is a long lvt device that leaks about 0.1 nA at ff 70 C
xce_hold_n1 ce_node ce_fast_bar ce_hold_n_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xce_hold_n2 ce_hold_n_mid ce_pass_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xce_hold_p1 ce_node ce_fast_bar ce_hold_p_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xce_hold_p2 ce_hold_p_mid ce_enable vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WE LATCH
* buffered on vact like the other input latches, with clocked feedback
xwe_in_p we_in_bar we vact vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwe_in_n we_in_bar we vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwe_pass_n we_in_bar pch  we_node vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwe_pass_p we_in_bar pchb we_node vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwe_on_p we_on we_node vact vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwe_on_n we_on we_node vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwe_bar_p we_bar we_on vact vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwe_bar_n we_bar we_on vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwe_hold_n1 we_node we_on we_hold_n_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwe_hold_n2 we_hold_n_mid pchb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwe_hold_p1 we_node we_on we_hold_p_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwe_hold_p2 we_hold_p_mid pch vact vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WRITE CLOCK
* write_pre = NAND3(clk, ce_on, we_on) on vdd
xwrite_pre_p1 write_pre clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwrite_pre_p2 write_pre ce_on vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwrite_pre_p3 write_pre we_on vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwrite_pre_n1 write_pre clk write_pre_m1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwrite_pre_n2 write_pre_m1 ce_on write_pre_m2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwrite_pre_n3 write_pre_m2 we_on vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wclk drives 32 write-driver gates, and a branch of its own feeds wclkb, so that load does not
* delay the wordlines
xwclk_p wclk write_pre vact vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xwclk_n wclk write_pre vss  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwrite_branch_p write_branch write_pre vact vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwrite_branch_n write_branch write_pre vss  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wclkb drives 16 wordline NOR gates; high in sleep, so it holds every wwl low
xwclkb_p wclkb write_branch vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwclkb_n wclkb write_branch vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58

* READ CLOCK
xread_pre_p1 read_pre clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xread_pre_p2 read_pre ce_on vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xread_pre_p3 read_pre we_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xread_pre_n1 read_pre clk read_pre_m1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xread_pre_n2 read_pre_m1 ce_on read_pre_m2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xread_pre_n3 read_pre_m2 we_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrclk_p rclk read_pre vact vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrclk_n rclk read_pre vss  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xread_branch_p read_branch read_pre vact vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xread_branch_n read_branch read_pre vss  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrclkb_p rclkb read_branch vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrclkb_n rclkb read_branch vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58

* REPLICA WORDLINE
* rises with either wordline clock and falls through a series stack, so it ends after every real wordline
xreplica_p1 replica wclkb vact vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica_p2 replica rclkb vact vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica_n1 replica wclkb replica_mid vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreplica_n2 replica_mid rclkb vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
* load of one write wordline: 16 cells of access gates and 56 um of wire, about 120 fF
xreplica_load replica vss sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xreplica_bar_p replica_bar replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreplica_bar_n replica_bar replica vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRECHARGE CLOCK
* pchb = NAND(clock_bar, replica_bar): rises with clk and falls once the replica wordline is low
xpchb_p1 pchb clock_bar   vact vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpchb_p2 pchb replica_bar vact vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpchb_n1 pchb clock_bar pchb_mid vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpchb_n2 pchb_mid replica_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpch_p pch pchb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpch_n pch pchb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* HEADER
* A long lvt channel has no DIBL, so the header keeps its current with only tens of mV across it,
* where a short pfet_01v8 loses most of it. At ss 0 C it gives about 2.7 uA at 40 mV, enough for
* the 16 sense inverters' crowbar current during a read; half this width let vact sag by 40 mV
* for the whole read. It leaks about 14 nA at ff 70 C.
xheader vact asleep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58
* In sleep this drains vact within about 10 us at every corner, so each wake-up starts from near
* 0 V and its time does not depend on how long the macro slept.
xvact_drain vact asleep vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reservoir for the wordline and clock edges, 3.6 pF, so an edge takes about 20 mV from vact and
* the header carries only the cycle average
xreservoir1 vact vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xreservoir2 vact vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends botkeep_ctrl
