Botkeep rbl keeper block bench
.include benches/bench_io.sp

* Two columns of one sense block, one column block and 16 cells each. Column hold reads a one
* with every other cell holding qb high, the data that leaks most into rbl, and keeps the high
* phase for 200 us. Column read reads a zero with every other cell holding qb low, the slowest
* discharge, so its access and the keeper's share of the read current show.

.param max_step_divisor=1

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* CLOCKS
* precharge until 300 ns, then one high phase to the end; rwl rises 30 ns after pchb
vsource_pchb source_pchb 0 pwl(0 0 300n 0 310n {vdd})
vsource_pch source_pch 0 pwl(0 {vdd} 300n {vdd} 310n 0)
vsource_rclk source_rclk 0 pwl(0 0 310n 0 320n {vdd})
vsource_rwl source_rwl 0 pwl(0 0 330n 0 340n {vdd})
vsource_low source_low 0 0
xdrive_pchb source_pchb pchb vbench 0 bench_driver
xdrive_pch source_pch pch vbench 0 bench_driver
xdrive_rclk source_rclk rclk vbench 0 bench_driver
xdrive_rwl source_rwl rwl vbench 0 bench_driver
xdrive_low source_low low vbench 0 bench_driver

* COLUMN HOLD
* crbl is the wire of an rbl of the extracted array, 18.056 fF on each of its 16 lines
* (python3 -m botkeep.wire_loads build/extracted/botkeep_array.spice --rows 16 --columns 16 --nodes "" --lines)
xcolumn_hold pchb pch low low bl_hold blb_hold rbl_hold vdd vdd 0 botkeep_column
xsense_hold rbl_hold rclk pch low vdd q_hold vdd 0 botkeep_sense
xload_hold q_hold vbench 0 bench_load
crbl_hold rbl_hold 0 18.056f
xcell_hold_0 low rwl bl_hold blb_hold rbl_hold hold_q0 hold_qb0 vdd vdd 0 botkeep_bitcell
xcell_hold_1 low low bl_hold blb_hold rbl_hold hold_q1 hold_qb1 vdd vdd 0 botkeep_bitcell
xcell_hold_2 low low bl_hold blb_hold rbl_hold hold_q2 hold_qb2 vdd vdd 0 botkeep_bitcell
xcell_hold_3 low low bl_hold blb_hold rbl_hold hold_q3 hold_qb3 vdd vdd 0 botkeep_bitcell
xcell_hold_4 low low bl_hold blb_hold rbl_hold hold_q4 hold_qb4 vdd vdd 0 botkeep_bitcell
xcell_hold_5 low low bl_hold blb_hold rbl_hold hold_q5 hold_qb5 vdd vdd 0 botkeep_bitcell
xcell_hold_6 low low bl_hold blb_hold rbl_hold hold_q6 hold_qb6 vdd vdd 0 botkeep_bitcell
xcell_hold_7 low low bl_hold blb_hold rbl_hold hold_q7 hold_qb7 vdd vdd 0 botkeep_bitcell
xcell_hold_8 low low bl_hold blb_hold rbl_hold hold_q8 hold_qb8 vdd vdd 0 botkeep_bitcell
xcell_hold_9 low low bl_hold blb_hold rbl_hold hold_q9 hold_qb9 vdd vdd 0 botkeep_bitcell
xcell_hold_10 low low bl_hold blb_hold rbl_hold hold_q10 hold_qb10 vdd vdd 0 botkeep_bitcell
xcell_hold_11 low low bl_hold blb_hold rbl_hold hold_q11 hold_qb11 vdd vdd 0 botkeep_bitcell
xcell_hold_12 low low bl_hold blb_hold rbl_hold hold_q12 hold_qb12 vdd vdd 0 botkeep_bitcell
xcell_hold_13 low low bl_hold blb_hold rbl_hold hold_q13 hold_qb13 vdd vdd 0 botkeep_bitcell
xcell_hold_14 low low bl_hold blb_hold rbl_hold hold_q14 hold_qb14 vdd vdd 0 botkeep_bitcell
xcell_hold_15 low low bl_hold blb_hold rbl_hold hold_q15 hold_qb15 vdd vdd 0 botkeep_bitcell
.ic v(hold_q0)={vdd} v(hold_qb0)=0
+ v(hold_q1)=0 v(hold_qb1)={vdd} v(hold_q2)=0 v(hold_qb2)={vdd} v(hold_q3)=0 v(hold_qb3)={vdd}
+ v(hold_q4)=0 v(hold_qb4)={vdd} v(hold_q5)=0 v(hold_qb5)={vdd} v(hold_q6)=0 v(hold_qb6)={vdd}
+ v(hold_q7)=0 v(hold_qb7)={vdd} v(hold_q8)=0 v(hold_qb8)={vdd} v(hold_q9)=0 v(hold_qb9)={vdd}
+ v(hold_q10)=0 v(hold_qb10)={vdd} v(hold_q11)=0 v(hold_qb11)={vdd} v(hold_q12)=0 v(hold_qb12)={vdd}
+ v(hold_q13)=0 v(hold_qb13)={vdd} v(hold_q14)=0 v(hold_qb14)={vdd} v(hold_q15)=0 v(hold_qb15)={vdd}
+ v(q_hold)=0 v(xsense_hold.q_bar)={vdd}

* COLUMN READ
xcolumn_read pchb pch low low bl_read blb_read rbl_read vdd vdd 0 botkeep_column
xsense_read rbl_read rclk pch low vdd q_read vdd 0 botkeep_sense
xload_read q_read vbench 0 bench_load
crbl_read rbl_read 0 18.056f
xcell_read_0 low rwl bl_read blb_read rbl_read read_q0 read_qb0 vdd vdd 0 botkeep_bitcell
xcell_read_1 low low bl_read blb_read rbl_read read_q1 read_qb1 vdd vdd 0 botkeep_bitcell
xcell_read_2 low low bl_read blb_read rbl_read read_q2 read_qb2 vdd vdd 0 botkeep_bitcell
xcell_read_3 low low bl_read blb_read rbl_read read_q3 read_qb3 vdd vdd 0 botkeep_bitcell
xcell_read_4 low low bl_read blb_read rbl_read read_q4 read_qb4 vdd vdd 0 botkeep_bitcell
xcell_read_5 low low bl_read blb_read rbl_read read_q5 read_qb5 vdd vdd 0 botkeep_bitcell
xcell_read_6 low low bl_read blb_read rbl_read read_q6 read_qb6 vdd vdd 0 botkeep_bitcell
xcell_read_7 low low bl_read blb_read rbl_read read_q7 read_qb7 vdd vdd 0 botkeep_bitcell
xcell_read_8 low low bl_read blb_read rbl_read read_q8 read_qb8 vdd vdd 0 botkeep_bitcell
xcell_read_9 low low bl_read blb_read rbl_read read_q9 read_qb9 vdd vdd 0 botkeep_bitcell
xcell_read_10 low low bl_read blb_read rbl_read read_q10 read_qb10 vdd vdd 0 botkeep_bitcell
xcell_read_11 low low bl_read blb_read rbl_read read_q11 read_qb11 vdd vdd 0 botkeep_bitcell
xcell_read_12 low low bl_read blb_read rbl_read read_q12 read_qb12 vdd vdd 0 botkeep_bitcell
xcell_read_13 low low bl_read blb_read rbl_read read_q13 read_qb13 vdd vdd 0 botkeep_bitcell
xcell_read_14 low low bl_read blb_read rbl_read read_q14 read_qb14 vdd vdd 0 botkeep_bitcell
xcell_read_15 low low bl_read blb_read rbl_read read_q15 read_qb15 vdd vdd 0 botkeep_bitcell
.ic v(read_q0)=0 v(read_qb0)={vdd}
+ v(read_q1)={vdd} v(read_qb1)=0 v(read_q2)={vdd} v(read_qb2)=0 v(read_q3)={vdd} v(read_qb3)=0
+ v(read_q4)={vdd} v(read_qb4)=0 v(read_q5)={vdd} v(read_qb5)=0 v(read_q6)={vdd} v(read_qb6)=0
+ v(read_q7)={vdd} v(read_qb7)=0 v(read_q8)={vdd} v(read_qb8)=0 v(read_q9)={vdd} v(read_qb9)=0
+ v(read_q10)={vdd} v(read_qb10)=0 v(read_q11)={vdd} v(read_qb11)=0 v(read_q12)={vdd} v(read_qb12)=0
+ v(read_q13)={vdd} v(read_qb13)=0 v(read_q14)={vdd} v(read_qb14)=0 v(read_q15)={vdd} v(read_qb15)=0
+ v(q_read)={vdd} v(xsense_read.q_bar)=0

* SAVED VECTORS
.save v(vdd) v(rwl) v(rbl_hold) v(q_hold) v(rbl_read) v(q_read) v(xsense_read.sensed)
.save @m.xsense_read.xkeeper.msky130_fd_pr__pfet_01v8[id] @m.xsense_hold.xkeeper.msky130_fd_pr__pfet_01v8[id]
.save @m.xcell_read_0.xread_access.msky130_fd_pr__nfet_01v8_lvt[id]

.tran 1n 200.3u 0 {5n/max_step_divisor} uic

.control
set num_threads=1
run
let level = v(vdd)[length(v(vdd)) - 1]

* READ OF A ZERO
meas tran rwl_rise when v(rwl)=0.5*level rise=1 td=300n
meas tran q_fall when v(q_read)=0.5*level fall=1 td=300n
* the keeper's largest current before sensed turns it off, against the read stack's largest
meas tran keeper_peak max @m.xsense_read.xkeeper.msky130_fd_pr__pfet_01v8[id] from=300n to=q_fall
meas tran read_peak max @m.xcell_read_0.xread_access.msky130_fd_pr__nfet_01v8_lvt[id] from=300n to=2u
let t_read_ns = (q_fall - rwl_rise)*1e9
let keeper_na = abs(keeper_peak)*1e9
let read_na = abs(read_peak)*1e9
let keeper_share_pct = 100*keeper_na/read_na
echo "t_read_ns = $&t_read_ns"
echo "keeper_na = $&keeper_na"
echo "read_na = $&read_na"
echo "keeper_share_pct = $&keeper_share_pct"

* HIGH PHASE OF 200 US ON A ONE
meas tran rbl_start find v(rbl_hold) at=300n
meas tran rbl_1u find v(rbl_hold) at=1u
meas tran rbl_10u find v(rbl_hold) at=10u
meas tran rbl_last20 find v(rbl_hold) at=180.3u
meas tran rbl_end find v(rbl_hold) at=200.3u
meas tran rbl_low min v(rbl_hold) from=500n to=200.3u
meas tran q_end find v(q_hold) at=200.3u
let droop_mv = (level - rbl_low)*1e3
let droop_last20_mv = (rbl_last20 - rbl_end)*1e3
let hold_errors = q_end lt 0.5*level
echo "rbl_droop_mv = $&droop_mv"
echo "rbl_droop_last20_mv = $&droop_last20_mv"
echo "hold_errors = $&hold_errors"
* what the keeper supplies at the end is the column's leak
meas tran keeper_hold find @m.xsense_hold.xkeeper.msky130_fd_pr__pfet_01v8[id] at=200.3u
let keeper_hold_na = abs(keeper_hold)*1e9
let settled_droop_mv = (level - rbl_end)*1e3
echo "rbl_settled_droop_mv = $&settled_droop_mv"
echo "keeper_hold_na = $&keeper_hold_na"
* CPU time and peak memory of this run
shell python3 $ROOT/botkeep/run_cost.py probe
.endc
.end
