Botkeep deep retention study, off pull-up against its source and body
* The cell's off pull-up (pfet_01v8_lvt 0.42 x 2 um, gate on its source, drain at 0 V) with its
* source lowered, once with the n-well on vdd and once with the n-well on the source.

vdd vdd 0 {vdd}
vsource_075 source_075 0 0.75
vsource_060 source_060 0 0.6
vsource_050 source_050 0 0.5
vsource_040 source_040 0 0.4
vsource_030 source_030 0 0.3

* N-WELL ON VDD
vwell_060 source_060 feed_060 0
xwell_060 0 feed_060 feed_060 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
vwell_050 source_050 feed_050 0
xwell_050 0 feed_050 feed_050 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
vwell_040 source_040 feed_040 0
xwell_040 0 feed_040 feed_040 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* N-WELL ON THE SOURCE
vtied_075 source_075 tied_075 0
xtied_075 0 tied_075 tied_075 tied_075 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
vtied_030 source_030 tied_030 0
xtied_030 0 tied_030 tied_030 tied_030 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

.option gmin=1e-15
.tran 1n 2u 0 50n
.control
set num_threads=1
run
* the source current, which is what the cell's rail carries
foreach level 060 050 040
  meas tran channel_$level avg i(vwell_$level) from=1u to=2u
  let value = channel_$level*1e12
  echo "pull_up_well_on_vdd_source_{$level}_pa = $&value"
end
foreach level 075 030
  meas tran channel_$level avg i(vtied_$level) from=1u to=2u
  let value = channel_$level*1e12
  echo "pull_up_well_on_source_{$level}_pa = $&value"
end
.endc
.end
