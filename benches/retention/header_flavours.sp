Botkeep deep retention study, vact header flavours
* Each PMOS flavour that could replace the vact header, 10 um wide, once with 40 mV across it and
* its gate at 0 V (the header's working point during a read) and once off with its gate at vdd
* and vact drained (sleep). Currents per um, from a short transient.

vdd vdd 0 {vdd}
vworking working 0 {vdd - 0.04}

* WORKING POINT
vworking_lvt drain_lvt working 0
xworking_lvt drain_lvt 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
vworking_standard drain_standard working 0
xworking_standard drain_standard 0 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
vworking_hvt drain_hvt working 0
xworking_hvt drain_hvt 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* OFF
voff_lvt off_lvt 0 0
xoff_lvt off_lvt vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
voff_standard off_standard 0 0
xoff_standard off_standard vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
voff_hvt off_hvt 0 0
xoff_hvt off_hvt vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.option gmin=1e-15
.tran 1n 2u 0 50n
.control
set num_threads=1
run
foreach flavour lvt standard hvt
  meas tran current_working_$flavour avg i(vworking_$flavour) from=1u to=2u
  meas tran current_off_$flavour avg i(voff_$flavour) from=1u to=2u
  let value = current_working_$flavour*1e9/10
  echo "on_{$flavour}_na_per_um = $&value"
  let value = current_off_$flavour*1e12/10
  echo "off_{$flavour}_pa_per_um = $&value"
end
.endc
.end
