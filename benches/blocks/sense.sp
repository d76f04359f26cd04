Botkeep sense block bench
.include benches/bench_io.sp

* One column of 16 cells with its column block and sense block, q loaded as in the macro. Four
* reads alternate a cell holding zero and a cell holding one, starting from q high, so each read
* turns q over: zero after one, one after zero, and again. q is checked at the end of each high
* phase, where the drivers hold it, and at the end of each low phase, where the keeper holds it.

.param max_step_divisor=1

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* CLOCKS
* 1 MHz with a 500 ns high phase from 300 ns; in each cycle rclk rises 10 ns after precharge ends
* and the read wordline 20 ns later, and the wordline falls first
vsource_pchb source_pchb 0 pwl(0 0 300n 0 310n {vdd} 830n {vdd} 840n 0 1300n 0 1310n {vdd} 1830n {vdd} 1840n 0
+ 2300n 0 2310n {vdd} 2830n {vdd} 2840n 0 3300n 0 3310n {vdd} 3830n {vdd} 3840n 0)
vsource_pch source_pch 0 pwl(0 {vdd} 300n {vdd} 310n 0 830n 0 840n {vdd} 1300n {vdd} 1310n 0 1830n 0 1840n {vdd}
+ 2300n {vdd} 2310n 0 2830n 0 2840n {vdd} 3300n {vdd} 3310n 0 3830n 0 3840n {vdd})
vsource_rclk source_rclk 0 pwl(0 0 310n 0 320n {vdd} 810n {vdd} 820n 0 1310n 0 1320n {vdd} 1810n {vdd} 1820n 0
+ 2310n 0 2320n {vdd} 2810n {vdd} 2820n 0 3310n 0 3320n {vdd} 3810n {vdd} 3820n 0)
* rwl0 reads the cell holding zero in cycles 1 and 3, rwl1 the cell holding one in cycles 2 and 4
vsource_rwl0 source_rwl0 0 pwl(0 0 330n 0 340n {vdd} 800n {vdd} 810n 0 2330n 0 2340n {vdd} 2800n {vdd} 2810n 0)
vsource_rwl1 source_rwl1 0 pwl(0 0 1330n 0 1340n {vdd} 1800n {vdd} 1810n 0 3330n 0 3340n {vdd} 3800n {vdd} 3810n 0)
vsource_low source_low 0 0
xdrive_pchb source_pchb pchb vbench 0 bench_driver
xdrive_pch source_pch pch vbench 0 bench_driver
xdrive_rclk source_rclk rclk vbench 0 bench_driver
xdrive_rwl0 source_rwl0 rwl0 vbench 0 bench_driver
xdrive_rwl1 source_rwl1 rwl1 vbench 0 bench_driver
xdrive_low source_low low vbench 0 bench_driver

* COLUMN
* crbl is the wire of an rbl of the extracted array, as in the keeper bench. The 14 unselected
* cells hold qb high, so their read stacks leak most from rbl.
xcolumn pchb pch low low bl blb rbl vdd vdd 0 botkeep_column
xsense rbl rclk pch low vdd q vdd 0 botkeep_sense
xload q vbench 0 bench_load
crbl rbl 0 18.056f
xcell_0 low rwl0 bl blb rbl cell_q0 cell_qb0 vdd vdd 0 botkeep_bitcell
xcell_1 low rwl1 bl blb rbl cell_q1 cell_qb1 vdd vdd 0 botkeep_bitcell
xcell_2 low low bl blb rbl cell_q2 cell_qb2 vdd vdd 0 botkeep_bitcell
xcell_3 low low bl blb rbl cell_q3 cell_qb3 vdd vdd 0 botkeep_bitcell
xcell_4 low low bl blb rbl cell_q4 cell_qb4 vdd vdd 0 botkeep_bitcell
xcell_5 low low bl blb rbl cell_q5 cell_qb5 vdd vdd 0 botkeep_bitcell
xcell_6 low low bl blb rbl cell_q6 cell_qb6 vdd vdd 0 botkeep_bitcell
xcell_7 low low bl blb rbl cell_q7 cell_qb7 vdd vdd 0 botkeep_bitcell
xcell_8 low low bl blb rbl cell_q8 cell_qb8 vdd vdd 0 botkeep_bitcell
xcell_9 low low bl blb rbl cell_q9 cell_qb9 vdd vdd 0 botkeep_bitcell
xcell_10 low low bl blb rbl cell_q10 cell_qb10 vdd vdd 0 botkeep_bitcell
xcell_11 low low bl blb rbl cell_q11 cell_qb11 vdd vdd 0 botkeep_bitcell
xcell_12 low low bl blb rbl cell_q12 cell_qb12 vdd vdd 0 botkeep_bitcell
xcell_13 low low bl blb rbl cell_q13 cell_qb13 vdd vdd 0 botkeep_bitcell
xcell_14 low low bl blb rbl cell_q14 cell_qb14 vdd vdd 0 botkeep_bitcell
xcell_15 low low bl blb rbl cell_q15 cell_qb15 vdd vdd 0 botkeep_bitcell

* WRITTEN START
.ic v(cell_q0)=0 v(cell_qb0)={vdd} v(cell_q1)={vdd} v(cell_qb1)=0
+ v(cell_q2)=0 v(cell_qb2)={vdd} v(cell_q3)=0 v(cell_qb3)={vdd} v(cell_q4)=0 v(cell_qb4)={vdd}
+ v(cell_q5)=0 v(cell_qb5)={vdd} v(cell_q6)=0 v(cell_qb6)={vdd} v(cell_q7)=0 v(cell_qb7)={vdd}
+ v(cell_q8)=0 v(cell_qb8)={vdd} v(cell_q9)=0 v(cell_qb9)={vdd} v(cell_q10)=0 v(cell_qb10)={vdd}
+ v(cell_q11)=0 v(cell_qb11)={vdd} v(cell_q12)=0 v(cell_qb12)={vdd} v(cell_q13)=0 v(cell_qb13)={vdd}
+ v(cell_q14)=0 v(cell_qb14)={vdd} v(cell_q15)=0 v(cell_qb15)={vdd}
+ v(q)={vdd} v(xsense.q_bar)=0

.save v(vdd) v(rclk) v(q)
.tran 1n 4300n 0 {2n/max_step_divisor} uic

.control
set num_threads=1
run
let level = v(vdd)[length(v(vdd)) - 1]

* READ BACK
* each cycle's word, at the end of its high phase and at the end of the low phase after it
set driven_times = ( 790n 1790n 2790n 3790n )
set kept_times = ( 1290n 2290n 3290n 4290n )
set cycle_words = ( 0 1 0 1 )
let bit_errors = 0
let bits_checked = 0
foreach cycle 1 2 3 4
  meas tran driven$cycle find v(q) at=$driven_times[$cycle]
  meas tran kept$cycle find v(q) at=$kept_times[$cycle]
  let word = $cycle_words[$cycle]
  let bit_errors = bit_errors + ((driven$cycle gt 0.5*level) ne word) + ((kept$cycle gt 0.5*level) ne word)
  let bits_checked = bits_checked + 2
end
echo "bit_errors = $&bit_errors"
echo "bits_checked = $&bits_checked"

* SET AND RESET TIMES
* rclk at half vdd to q at half vdd, in the first read of each kind; taken only where q got there
meas tran reset_edge when v(rclk)=0.5*level rise=1 td=300n
meas tran set_edge when v(rclk)=0.5*level rise=1 td=1300n
if driven1 lt 0.5*level
  meas tran reset_cross when v(q)=0.5*level fall=1 td=300n
  let t_reset_ns = (reset_cross - reset_edge)*1e9
  echo "t_reset_ns = $&t_reset_ns"
end
if driven2 gt 0.5*level
  meas tran set_cross when v(q)=0.5*level rise=1 td=1300n
  let t_set_ns = (set_cross - set_edge)*1e9
  echo "t_set_ns = $&t_set_ns"
end
* CPU time and peak memory of this run
shell python3 $ROOT/botkeep/run_cost.py probe
.endc
.end
