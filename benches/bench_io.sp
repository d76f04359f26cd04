* Bench input buffer and output load, on kit transistors

* Two lvt inverters on the bench supply, so the macro sees a real source impedance and an edge
* of about 10 ns even at ss and 0 C
.subckt bench_driver in out vbench vss
xp1 mid in vbench vbench sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 out mid vbench vbench sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends bench_driver

* 10 fF and the input of a kit-transistor inverter on the bench supply
.subckt bench_load q vbench vss
cload q vss 10f
xp sense q vbench vbench sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn sense q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bench_load
