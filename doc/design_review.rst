Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan.
Each row below is a failing case that they worked through, with its severity, the fix, and the
test or run that covers it. Rows 14 to 20 come from a reading of the first build against its
netlists and waveforms. Rows 21 to 30 come from a reading of the built macro against its
netlists, benches and model, and of the plan for the sleep pin, deep retention, the CI budget
and the floorplan. Rows 31 to 35 come from a second reading of the first plan. Rows 36 to 40
come from a review of the modes, which reran CI in a fresh clone and stretched the wake and
hold_one benches past what they ran. Rows 41 and 42 come from runs at sf when cold and at fs 70 C under mismatch. Where the design changed after the review, the fix column
says what was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - Write of opposite data at ss or fs 0 C and 0.6 V, then a read of the same word in the next
       cycle. The new high node is left low by the NMOS access device, and a weak pull-up needs
       microseconds to restore it through the MIM.
     - serious
     - Both bitlines work during a write, with cross-coupled bitline keepers holding the undriven
       side at vdd. The cell pull-ups are pfet_01v8_lvt at 0.42 x 2 um, which keep their current
       as the node rises. pfet_01v8 at 0.20 um was tried first and failed (doc/notes/cell-restore.md).
     - pattern and march benches write and read the same word in consecutive cycles in both
       polarities; the write bench prints t_restore_ns
   * - 2
     - Standby leakage at ff 70 C and 0.75 V against timing at ss 0 C, with 48 driver PMOS off in
       standby.
     - serious
     - Every gate whose PMOS is off in standby sits on vact behind a header switched by the latched
       ce. Gates whose output is high in standby sit on vdd and may use lvt. The header is
       pfet_01v8_lvt at 100 x 4 um with a 1.8 pF MIM reservoir (doc/notes/vact-droop.md).
     - standby bench at ff prints the leakage of the control block, the array and the rest; read and
       write benches at ss use the same netlist; the pattern bench makes its first access after
       100 us of standby
   * - 3
     - Reads at ss 0 C of discharging, non-discharging and discharging data. A strongly skewed sense
       inverter cannot recover in the precharge phase.
     - serious
     - Moderate skew (the lvt PMOS about nine times the NMOS at ss, a DC trip near 0.7 vdd) and a
       reset of the sense node while pch is high.
     - read bench at ss reads discharging, non-discharging, discharging data and checks every bit
   * - 4
     - qcrit_spread judged 20 ns after the pulse, on a node still near balance.
     - serious
     - Each trial is decided on the settled state, with windows growing to 16 ms and an error on an
       undecided trial. The bisection keeps its bracket invariant and runs in one ngspice session.
     - tests/test_qcrit.py (capacitor node, bracket checks, offset cell); qcrit bench with 30
       samples
   * - 5
     - End of a write at ss 0 C. Precharge returns while the wordline is still high, and the data
       latch opens on new data.
     - minor
     - pchb is clk OR a replica wordline, which falls after every real wordline. Precharge and
       every input latch follow pchb.
     - pattern bench changes every input 60 ns after the rising edge and prints precharge_gap_ns
   * - 6
     - Repeated read of a discharging word. q glitches high until rbl discharges.
     - minor
     - q is specified by its access time after the read edge, as in synchronous SRAMs.
     - read bench prints second_read_crossings for the second read of a discharging word
   * - 7
     - qcrit at ff with cap low. The MIM spans -19% to +22%.
     - minor
     - Sized for cap low at ff.
     - qcrit bench at ff
   * - 8
     - The planted layout fault and the tile's drawn checks had no configuration, and a 4 x 3 core
       has no centre cell.
     - minor
     - Struck cell at row 1, column 1 with strike_q and strike_qb as ports. The tile is drawn in
       Magic (doc/layout.md) and has its own configuration of kind analog, with the five locked
       corners.
     - signoff run signoff/botkeep_tile.toml: DRC, LVS, extraction, qcrit on the extracted tile, and
       the layout fault (via from qb to the MIM top plate left out), which LVS catches
   * - 9
     - standby bench started from an unwritten operating point.
     - minor
     - The standby bench writes a pattern first.
     - standby bench prints least_cell_split_v at the start of its window
   * - 10
     - Read access at ss 0 C estimated above 200 ns with pfet_01v8 rising stages.
     - serious
     - Rising stages on the access path are lvt on vact. The read stack is nfet_01v8_lvt at 0.25 um.
       The output pull-up is pfet_01v8_lvt at 3 x 2 um on vdd (doc/notes/output-driver.md,
       doc/notes/output-keeper-sf.md).
     - read bench at ss
   * - 11
     - Planted fault "MIM between q and vss" would not fail qcrit.
     - serious
     - The planted circuit fault is "MIM instance left out", with its margin checked first.
     - fault mim_left_out in signoff/botkeep.toml, caught by qcrit_guaranteed (see row 19)
   * - 12
     - CPU time of the whole sign-off.
     - serious
     - KLU, named maximum steps, one ngspice session a critical-charge case.
     - CI wall time and the time of one qcrit run and one macro cycle, reported with each landing
   * - 13
     - qcrit_spread at tt with minimum latch devices.
     - serious
     - Latch devices have W L of 0.21 um2 or more.
     - qcrit_spread row, 30 fixed-seed samples
   * - 14
     - Power bench at tt with 224 of 256 cells never written. ngspice settled them at the cell's
       balance point, where they drew crowbar current through the averaging window (0.99 uW,
       against 0.76 uW with every cell written).
     - serious
     - Every macro bench gives every cell a written state by an initial condition on q and qb, and
       seeds its expected memory with the same words, so reads of unwritten words are checked too.
     - every macro bench prints least_cell_split_v at the start of its measured window; active_power
       rerun (doc/notes/unwritten-cells.md)
   * - 15
     - Read at ss with a 10 ns maximum step, within 13 ns of its limit.
     - serious
     - Every deck takes a maximum step divisor, and the timing figures were rerun with it at 5.
     - read and write at ss and fs and power at tt with the step divided by five
       (doc/notes/time-step.md)
   * - 16
     - A cycle with ce low and the clock running still wrote or read, because the clock gates
       followed sleep, which charges the header gate over several us.
     - serious
     - The clock gates and the ce latch's feedback take a fast copy of the latched ce. sleep drives
       only the header, the vact drain and the clamps (doc/notes/idle-cycles.md).
     - pattern bench at every corner: two idle cycles with we high towards another word, an access
       at once, both words read back, q checked through the idle cycles (idle_output_errors), ten
       idle cycles then the wake-up
   * - 17
     - Write under mismatch at fs passed on three new samples after an unrelated change, not on a
       fix.
     - serious
     - The write and read paths were sped up at their cause (two clock stages removed, a stiffer
       vact). The whole-macro rows hold 180 ns, 10% inside the limit, and a one-column slice gives a
       figure that the netlist order does not reshuffle.
     - own rows read_access_mismatch and write_time_mismatch (180 ns, 3 samples at ss and fs); own
       rows on the slice benches (mean plus 3 sigma of 30 samples at ss and fs)
   * - 18
     - Standby with clk parked high leaked 840 pA a bit at ff, through the clock input's lvt PMOS on
       vdd.
     - serious
     - The clock input inverter sits on vact, and the clock gates take clk directly
       (doc/notes/clock-standby-leak.md).
     - standby bench with clk parked low and with clk parked high, leak_pa_per_bit the larger
   * - 19
     - Planted fault "MIM instance left out". The cell alone holds 3.1 to 5.4 fC, so it passes the
       2.0 fC row.
     - serious
     - The fault is aimed at the datasheet's guaranteed critical charge, an own row of at least 8 fC
       at every corner on the extracted tile.
     - own row qcrit_guaranteed and fault mim_left_out; without the MIM the extracted tile held
       4.78 to 7.10 fC over the five corners (doc/notes/fault-mim-left-out.md)
   * - 20
     - Read under mismatch at ss, 213 ns. Most of the time went to rbl's swing to a trip near
       0.35 V, and 48 ns to the clock-to-rwl path.
     - serious
     - The clock-to-rwl path lost two stages. The sense node drives the output stack itself. vact no
       longer sags through the read (doc/notes/vact-sag.md). The sense trip stays near 0.7 vdd at ss,
       because a weaker sense NMOS failed at fs (doc/notes/sense-path.md).
     - own read rows at ss and fs with mismatch and on the slice; own rows read_hold_one and
       read_hold_one_sf, reads of non-discharging data over the full high phase at ff 70 C at 0.6
       and 0.75 V and at sf
   * - 21
     - Power bench at tt. The address alternated between words 0 and 1 while the data alternated
       between 0x5555 and 0xAAAA, so only the first write of the window flipped any cell. The
       figure read 0.813 uW as benched and 0.894 uW with every write flipping its word.
     - serious
     - Every write in the window flips all 16 bits of its word: the bench writes the complement of
       the word's last value.
     - active_power on the power bench
   * - 22
     - Standby with the clock running. ce_enable = NOR(pchb, clk) on vdd swung every cycle into a
       1 x 3 um PMOS gate, 458 pA a bit against 386 with clk parked.
     - serious
     - The sleep pin is latched by a small gate of its own. The ce latch's enable also takes the
       latched sleep, so it stays closed and still in sleep, and only the sleep latch sees a
       running clock.
     - standby bench in sleep with clk parked low, parked high and running at 1 MHz while ce, we,
       a and d move; it prints each and standby_leakage takes the worst
   * - 23
     - A read of ones with clk then held high. rbl floats with precharge off and could droop to the
       sense trip.
     - not a fault as found
     - No keeper. The off lvt precharge device holds rbl at ff and fs. At sf it does not: an rbl
       holding a one fell 109 mV in 20 us, with every bit still right (doc/notes/rbl-droop-sf.md).
       The clock range is stated as a stopped clock to 1 MHz, with 20 us the longest high phase run.
     - hold_one bench, a read of ones with a 20 us high phase at ff 70 C at 0.6 and 0.75 V, fs
       70 C and sf (rows read_hold_one, read_hold_one_sf, read_hold_one_fs); it prints
       rbl_droop_mv
   * - 24
     - The model samples q only at the access time, while the transistors move q on a second read
       of zeros.
     - minor
     - The model drives q to X from the read edge plus clk to rclk until the access time on the
       reads where the transistors can glitch.
     - the model's self-checking testbench, which checks q unknown inside each read window and
       valid after it, and the planted model bugs of the model's tests
   * - 25
     - The critical-charge tests took a fixed kit path when PDK_ROOT was unset.
     - minor
     - The tests read PDK_ROOT and fail when it is unset.
     - a test that runs them with PDK_ROOT removed and expects a failure
   * - 26
     - Sleep falling with clk parked high and ce and we high, and sleep rising just after a write
       edge. With a sleep gate of plain logic the first case writes the bus data into the
       addressed word and the second ends the write before its crossing.
     - serious
     - sleep is latched while clk is low, as the other inputs are, and the header, the vact drain,
       the clamps and the clock gates follow the latched copy. With clk parked low it acts at once.
     - pattern bench at all five corners: sleep left with clk parked high while ce and we are high
       with other data, sleep entered 50 ns after a write edge, sleep with the clock running while
       ce and we ask for a write, then every word read back; wake bench at all five corners
   * - 27
     - CI budget. The measured total was 170 to 198 core-minutes of CPU, 85 to 100 minutes on 2
       cores.
     - serious
     - Budget of 150 core-minutes of CPU for everything CI runs, counted from the runs. The sleep
       pin replaces the 40 us standby entry, so the sleep windows shrink to about 12 us, and the
       first edge of every bench comes 2 us after the start instead of 4.2. No corner, sample,
       row or fault was dropped.
     - CI prints the CPU minutes of each bench and configuration and the largest run's memory, from
       a record that every run prints (doc/notes/ci-budget.md); 158.9 to 171.1 core-minutes in the
       last two fresh-clone runs, still over 150 and in the pending list
   * - 28
     - Area. The reservoir plates in the corner put the macro over 80 um2 a bit.
     - minor
     - The reservoir goes over the column and sense strip.
     - not covered yet: the area of the assembled macro, once the array and the macro are drawn
   * - 29
     - Deep retention against 250 pA a bit. The off cell pull-up leaks about 180 pA at ff 70 C
       with Vgs at 0, which neither a lowered array rail nor a raised source rail cuts alone.
       Measured since: 273 pA of the cell's 305 pA.
     - serious
     - Measured on the schematic before the array is drawn. A lowered cell rail with the n-wells on
       true vdd met every condition on a 32-cell study, and the raised source rail lost data at fs
       (doc/notes/deep-retention.md, doc/notes/cell-rails.md). It is not yet in the macro, so 250 pA
       stays an own goal row, listed as pending with its best figure.
     - own rows cell_leakage (each cell device at ff) and standby_goal on the standby bench; the
       study benches of the deep-retention note (make retention-study), outside CI
   * - 30
     - The tile's dummy cells tie their wordline and bitline pads to the rails on the tracks that
       real lines would cross.
     - serious
     - The tile's ring is now botkeep_dummy, drawn by the cell's own procedure with no wordline or
       bitline pads. Its access gates and drains are tied to its vss line in local interconnect,
       off the real lines' tracks, so the same dummy can ring the 16 x 16 array.
     - tile LVS in the tile's configuration (every dummy matches botkeep_bitcell with its lines on
       vss); LVS of the drawn 16 x 16 array in the array's configuration, where its wordlines cross
       the left dummy column and its bitlines the bottom dummy row: 2932 devices and 83 ports match
       (signoff run signoff/botkeep_array.toml on 4129805). The row is closed by that LVS.
   * - 31
     - Reads and writes never simulated with mismatch, so a weak cell of 256 can fail.
     - serious
     - Access, read stack and sense sized with margin at ss and fs.
     - own rows read_access_mismatch, read_function_mismatch and write_time_mismatch, 3 samples of
       the whole macro at ss and fs
   * - 32
     - Input latches open on clk while the old wordline is still high, so a write can reach the
       next address.
     - serious
     - Every input latch, ce and we included, is transparent only while pchb is low, and pchb falls
       after the replica wordline.
     - pattern bench changes every input right after the hold time; precharge_gap_ns
   * - 33
     - No gating bench reads data back after standby and wake-up.
     - serious
     - The wordline NOR gates are held off by wclkb and rclkb, which sit on vdd and stay high while
       vact ramps. A drain NMOS empties vact in sleep, so every wake-up starts from 0 V.
     - pattern bench writes both polarities, sleeps three times with the clock running, parked low
       and parked high, prints vact_before_wake_v, wakes and reads every written word, at all
       five corners
   * - 34
     - A q held high in sleep feeds current into the collapsed vact.
     - serious
     - The output driver, its gate logic and the keeper are on vdd with wells on vdd; nothing on the
       output path connects q to vact.
     - standby bench reads all ones first, then checks q (output_errors) and leakage
   * - 35
     - Wire loads removed from the macro once the cell is drawn.
     - serious
     - The array is drawn, and every macro bench takes its extraction (capacitance only, couplings
       under 0.1 fF grounded at both nets). The estimated loads and their constants are gone from
       the array's netlist. The slice and the model's column run take each line's load measured on
       the extracted array.
     - the macro's configuration lists the array with its layout and extraction; the array's own
       configuration holds the drawn array's read bitline within 10% of the schematic with the
       former estimate
   * - 36
     - Wake-up counted from the sleep pin. With a 2 us high phase, sleep falling just after a rising
       edge is latched only when clk falls, so the header turned on 100 ns before the first edge
       that the datasheet allowed, and a write at ss 0 C was lost with vact at 0.1 mV.
     - serious
     - The wake-up counts from the latched sleep, the later of sleep falling and the next falling
       edge of clk, in the datasheet, the README and the model, which already counted so. The wake
       bench measures from the latched sleep and wakes a second time from a sleep that falls 60 ns
       into a 2 us high phase.
     - wake bench at the five corners (wake_function, wake_time)
   * - 37
     - A read of ones and then the clock stopped high lost every q at sf 70 C between 40 and 60 us.
       The 15 unselected lvt read stacks leak rbl down faster than the off precharge PMOS supplies.
     - serious
     - Each sense block has a keeper on rbl, a pfet_01v8 of 0.42 x 0.5 um from vdd gated by the
       sense output. It supplies the read stacks' leakage at sf 70 C and takes under 1% of a read's
       current at ss and fs. A long lvt keeper held rbl too but slowed a read of a zero at fs by
       15 ns (rbl keeper note). The pattern bench parks clk high after a read of ones, enters sleep
       there and checks q after the wake.
     - hold_one with a 200 us high phase at sf (0.6 and 0.75 V), ff 70 C (0.6 and 0.75 V) and
       fs 70 C, printing rbl's droop over its last 20 us; read, read mismatch and slice read rows;
       pattern bench
   * - 38
     - t_wake_ns was the bench's own edge, 20 ns inside the stated 2 us, so the wake_time row could
       not fail, and no run showed how much of the 2 us is margin.
     - serious as a record
     - t_wake_ns is printed as the stated time that the bench runs. The wake_time row holds a
       measured figure, the latched sleep falling to vact at 95% of vdd. The bench prints vact, the
       cells' rail and the least high node at the first edge after each wake. One wake at ss puts
       the first edge at half the stated time.
     - wake bench (wake_time); wake_half bench at ss (wake_half_time_ss)
   * - 39
     - CI gated on CPU seconds. A fresh-clone run found 76.3 core-minutes where the same work had
       taken 158.9 and 171.1 on other machines, and a stale run_cpu row made it exit 1. CPU time
       depends on the machine and its load, so such a gate fails on a fast machine with the row and
       on a slow one without it.
     - serious
     - CI prints the CPU minutes and peak memory of every run and configuration against the aim of
       150 core-minutes and gates on neither. The run_cpu row is gone. Peak memory stays listed as
       run_memory in the pending list.
     - tests/test_run_cost.py (a total over the aim still passes); .ci/run in a fresh clone with an
       empty HOME
   * - 40
     - .ci/run installed numpy, scipy and pytest with the first python3 on PATH, which a
       distribution's own python3 refuses.
     - minor
     - .ci/run installs python3-venv, makes a virtual environment under build/, installs into it
       and puts it first on PATH.
     - .ci/run with Debian's python3 first on PATH, run once while the fix was written; the
       fresh-clone CI run
   * - 41
     - A read of a one after a zero at sf, 0 C. The keeper's nfet_01v8 stack held q at 0.02 V
       against the weak lvt pull-up.
     - serious
     - The stack's foot is gated by pull_up_gate, and the pull-up is 3 um wide
       (doc/notes/output-keeper-sf.md).
     - sense bench at every corner, 0 and 70 C, 0.6 and 0.75 V (sense_turnover)
   * - 42
     - Sleep at fs 70 C, 0.6 V, three mismatch samples. The ring's dummy latches pulled vcell to
       0.355 V and samples lost 1 and 2 cells.
     - serious
     - Dummy pull-up drains apart from their nodes, headers 0.9 um long; vcell 0.41 V
       (doc/notes/sleep-mismatch-fs.md).
     - sleep_mismatch bench (sleep_hold_mismatch_fs_hot)
