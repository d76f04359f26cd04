Device check: on current at ss 0 C 0.6 V, off current at ff 70 C 0.75 V
.param vdd=0.6
.param supply=0.6
.include device_corner.sp

* NMOS: drain at supply, gate at gate_level, source and body at 0
.param gate_level=0.6
vsupply drain 0 {supply}
vgate gate 0 {gate_level}
vp_supply pdrain 0 {-supply}
vp_gate pgate 0 {-gate_level}

xn_01v8_015 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm_n_01v8_015 drain n_01v8_015 0
xn_01v8_018 n_01v8_018 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm_n_01v8_018 drain n_01v8_018 0
xn_01v8_025 n_01v8_025 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm_n_01v8_025 drain n_01v8_025 0
xn_lvt_025 n_lvt_025 gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm_n_lvt_025 drain n_lvt_025 0
xp_01v8_018 p_01v8_018 pgate 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm_p_01v8_018 pdrain p_01v8_018 0
xp_01v8_020 p_01v8_020 pgate 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.20 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm_p_01v8_020 pdrain p_01v8_020 0
xp_01v8_025 p_01v8_025 pgate 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm_p_01v8_025 pdrain p_01v8_025 0
xp_lvt_035 p_lvt_035 pgate 0 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm_p_lvt_035 pdrain p_lvt_035 0
xp_lvt_100 p_lvt_100 pgate 0 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm_p_lvt_100 pdrain p_lvt_100 0
.control
set num_threads=1
op
foreach device n_01v8_015 n_01v8_018 n_01v8_025 n_lvt_025 p_01v8_018 p_01v8_020 p_01v8_025 p_lvt_035 p_lvt_100
  let current = abs(i(vm_$device))*1e9
  echo "$device = $&current nA/um"
end
.endc
.end
