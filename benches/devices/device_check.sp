Device check: drain current a um of width at the corner, supply and gate level of corner.sp
.include corner.sp

* BIAS
* NMOS drain at supply and gate at gate_level; PMOS mirrored below ground; sources and bodies at 0
vsupply drain 0 {supply}
vgate gate 0 {gate_level}
vp_supply pdrain 0 {-supply}
vp_gate pgate 0 {-gate_level}

* DEVICES
xn_l0p18 n_l0p18 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm_n_l0p18 drain n_l0p18 0
xn_l0p25 n_l0p25 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm_n_l0p25 drain n_l0p25 0
xn_l0p5 n_l0p5 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm_n_l0p5 drain n_l0p5 0
xn_l1p0 n_l1p0 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm_n_l1p0 drain n_l1p0 0
xn_l8 n_l8 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm_n_l8 drain n_l8 0
xn_lvt_l0p25 n_lvt_l0p25 gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm_n_lvt_l0p25 drain n_lvt_l0p25 0
xp_l0p18 p_l0p18 pgate 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm_p_l0p18 pdrain p_l0p18 0
xp_l0p20 p_l0p20 pgate 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.20 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm_p_l0p20 pdrain p_l0p20 0
xp_l1p0 p_l1p0 pgate 0 0 sky130_fd_pr__pfet_01v8 w=1 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm_p_l1p0 pdrain p_l1p0 0
xp_lvt_l0p35 p_lvt_l0p35 pgate 0 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm_p_lvt_l0p35 pdrain p_lvt_l0p35 0
xp_lvt_l2 p_lvt_l2 pgate 0 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm_p_lvt_l2 pdrain p_lvt_l2 0
xp_lvt_l3 p_lvt_l3 pgate 0 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm_p_lvt_l3 pdrain p_lvt_l3 0
xp_lvt_l4 p_lvt_l4 pgate 0 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm_p_lvt_l4 pdrain p_lvt_l4 0
.control
set num_threads=1
op
foreach device n_l0p18 n_l0p25 n_l0p5 n_l1p0 n_l8 n_lvt_l0p25 p_l0p18 p_l0p20 p_l1p0 p_lvt_l0p35 p_lvt_l2 p_lvt_l3 p_lvt_l4
  let current = abs(i(vm_$device))*1e9
  echo "$device = $&current nA/um"
end
.endc
.end
