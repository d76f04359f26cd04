Botkeep slice read bench
.include benches/bench_io.sp
.include spice/botkeep_slice.sp

* SUPPLIES
vdd vdd 0 {vdd}
* the bench buffers and loads draw from their own supply, so their current is not counted
vbench vbench 0 {vdd}

* INPUTS
* sleep is low from the start, so vact charges through the header at once; reads of row 7, row 8
* and row 7 at 1.6, 2.6 and 3.6 us.
* Cell 7_5 changes only by a write, so the non-discharging read is of cell 8_5 in the same column.
vsource_clk source_clk 0 pwl(0 0 1595n 0 1605n {vdd} 2095n {vdd} 2105n 0 2595n 0 2605n {vdd} 3095n {vdd}
+ 3105n 0 3595n 0 3605n {vdd} 4095n {vdd} 4105n 0)
vsource_ce source_ce 0 pwl(0 0 200n 0 210n {vdd})
vsource_low source_low 0 0
vsource_row7 source_row7 0 pwl(0 0 200n 0 210n {vdd} 1660n {vdd} 1670n 0 2660n 0 2670n {vdd})
vsource_row8 source_row8 0 pwl(0 0 1660n 0 1670n {vdd} 2660n {vdd} 2670n 0)
xdrive_clk source_clk clk vbench 0 bench_driver
xdrive_ce source_ce ce vbench 0 bench_driver
xdrive_sleep source_low sleep vbench 0 bench_driver
xdrive_we source_low we vbench 0 bench_driver
xdrive_a0 source_row7 a0 vbench 0 bench_driver
xdrive_a1 source_row7 a1 vbench 0 bench_driver
xdrive_a2 source_row7 a2 vbench 0 bench_driver
xdrive_a3 source_row8 a3 vbench 0 bench_driver
* one driver holds every d low
xdrive_data source_low data vbench 0 bench_driver

* SLICE
xslice clk ce we sleep a0 a1 a2 a3 data data data data data data data data data data data data data data data data
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 botkeep_slice

* LOADS
xload0 q0 vbench 0 bench_load
xload1 q1 vbench 0 bench_load
xload2 q2 vbench 0 bench_load
xload3 q3 vbench 0 bench_load
xload4 q4 vbench 0 bench_load
xload5 q5 vbench 0 bench_load
xload6 q6 vbench 0 bench_load
xload7 q7 vbench 0 bench_load
xload8 q8 vbench 0 bench_load
xload9 q9 vbench 0 bench_load
xload10 q10 vbench 0 bench_load
xload11 q11 vbench 0 bench_load
xload12 q12 vbench 0 bench_load
xload13 q13 vbench 0 bench_load
xload14 q14 vbench 0 bench_load
xload15 q15 vbench 0 bench_load

* CELL STATES
.include benches/slice_cells.sp

* signoff sim --at max_step_divisor=5 divides the maximum step by five
.param max_step_divisor=1
* uic skips the operating point with its forced nodes. vact comes within 1% of vdd by 1.03 us at ss
* (schematic, samples 0 to 3) and 0.32 us at fs, so the first edge at 1.6 us leaves half a microsecond.
.tran 1n 4200n 0 {10n/max_step_divisor} uic
.control
set num_threads=1

* SAVED VECTORS
save v(vdd) v(clk)
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(q$bit)
end
foreach cell 7_0 7_1 7_2 7_3 7_4 7_5 7_6 7_7 7_8 7_9 7_10 7_11 7_12 7_13 7_14 7_15 0_5 1_5 2_5 3_5 4_5 5_5 6_5 8_5 9_5 10_5 11_5 12_5 13_5 14_5 15_5
  save v(xslice.xarray.q_$cell) v(xslice.xarray.qb_$cell)
end

run
let level = v(vdd)[length(v(vdd)) - 1]

* LEAST CELL SPLIT BEFORE THE FIRST EDGE
let least_split = level
foreach cell 7_0 7_1 7_2 7_3 7_4 7_5 7_6 7_7 7_8 7_9 7_10 7_11 7_12 7_13 7_14 7_15 0_5 1_5 2_5 3_5 4_5 5_5 6_5 8_5 9_5 10_5 11_5 12_5 13_5 14_5 15_5
  meas tran high_$cell find v(xslice.xarray.q_$cell) at=1550n
  meas tran low_$cell find v(xslice.xarray.qb_$cell) at=1550n
  let split = abs(high_$cell - low_$cell)
  if split < least_split
    let least_split = split
  end
end
echo "least_cell_split_v = $&least_split"

* ACCESS TIME OF COLUMN 5
* read 1 follows the wake-up rather than a read, so only reads 2 (q5 rises) and 3 (q5 falls) are timed
meas tran edge2 when v(clk)=0.5*level rise=1 td=2550n
meas tran edge3 when v(clk)=0.5*level rise=1 td=3550n
meas tran rise_q5 when v(q5)=0.5*level rise=1 td=2580n
meas tran fall_q5 when v(q5)=0.5*level fall=1 td=3580n
let access_high = (rise_q5 - edge2)*1e9
let access_low = (fall_q5 - edge3)*1e9
let t_access_ns = access_high
if access_low > t_access_ns
  let t_access_ns = access_low
end
echo "t_access_ns = $&t_access_ns"

* READ BACK
* expected words 0x0000, 0xffff and 0x0000; row 8 has no cell outside column 5, so its other bits read 1
let bit_errors = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran first_q$bit find v(q$bit) at=2080n
  meas tran second_q$bit find v(q$bit) at=3080n
  meas tran third_q$bit find v(q$bit) at=4080n
  let wrong = (first_q$bit gt 0.5*level) + (second_q$bit lt 0.5*level) + (third_q$bit gt 0.5*level)
  let bit_errors = bit_errors + wrong
end
echo "bit_errors = $&bit_errors"

* RUN COST
shell python3 $ROOT/botkeep/run_cost.py probe
.endc
.end
