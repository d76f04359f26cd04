Botkeep slice write bench
.include benches/bench_io.sp
.include spice/botkeep_slice.sp

* SUPPLIES
vdd vdd 0 {vdd}
* the bench buffers and loads draw from their own supply, so their current is not counted
vbench vbench 0 {vdd}

* INPUTS
* sleep is low from the start, so vact charges through the header at once; row 7 is written with 1
* at 1.6 us, with 0 at 2.6 us, and read at 3.6 us.
vsource_clk source_clk 0 pwl(0 0 1595n 0 1605n {vdd} 2095n {vdd} 2105n 0 2595n 0 2605n {vdd} 3095n {vdd}
+ 3105n 0 3595n 0 3605n {vdd} 4095n {vdd} 4105n 0)
vsource_ce source_ce 0 pwl(0 0 200n 0 210n {vdd})
vsource_we source_we 0 pwl(0 0 200n 0 210n {vdd} 2660n {vdd} 2670n 0)
vsource_low source_low 0 0
vsource_data source_data 0 pwl(0 0 200n 0 210n {vdd} 1660n {vdd} 1670n 0)
xdrive_clk source_clk clk vbench 0 bench_driver
xdrive_ce source_ce ce vbench 0 bench_driver
xdrive_sleep source_low sleep vbench 0 bench_driver
xdrive_we source_we we vbench 0 bench_driver
xdrive_a0 source_ce a0 vbench 0 bench_driver
xdrive_a1 source_ce a1 vbench 0 bench_driver
xdrive_a2 source_ce a2 vbench 0 bench_driver
xdrive_a3 source_low a3 vbench 0 bench_driver
* one driver feeds every d; d settles long before the next edge
xdrive_data source_data data vbench 0 bench_driver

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

* WRITE TIME AND RESTORE OF CELL 7_5
* write 1 raises q, write 2 raises qb
let split_7_5 = v(xslice.xarray.q_7_5) - v(xslice.xarray.qb_7_5)
meas tran edge1 when v(clk)=0.5*level rise=1 td=1550n
meas tran edge2 when v(clk)=0.5*level rise=1 td=2550n
meas tran flip1 when split_7_5=0 cross=1 td=1580n
meas tran flip2 when split_7_5=0 cross=1 td=2580n
meas tran restore1 when v(xslice.xarray.q_7_5)=0.9*level rise=1 td=1580n
meas tran restore2 when v(xslice.xarray.qb_7_5)=0.9*level rise=1 td=2580n
let t_write_ns = (flip1 - edge1)*1e9
let elapsed = (flip2 - edge2)*1e9
if elapsed > t_write_ns
  let t_write_ns = elapsed
end
let t_restore_ns = (restore1 - edge1)*1e9
let elapsed = (restore2 - edge2)*1e9
if elapsed > t_restore_ns
  let t_restore_ns = elapsed
end
echo "t_write_ns = $&t_write_ns"
echo "t_restore_ns = $&t_restore_ns"

* READ BACK
* row 7 reads 0 in the cycle after its last write; q starts high
let bit_errors = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran read_q$bit find v(q$bit) at=4080n
  let wrong = read_q$bit gt 0.5*level
  let bit_errors = bit_errors + wrong
end
echo "bit_errors = $&bit_errors"

* RUN COST
shell python3 $ROOT/botkeep/run_cost.py probe
.endc
.end
