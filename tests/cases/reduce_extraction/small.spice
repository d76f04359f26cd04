* a made-up extracted netlist with known capacitors
.subckt block a b c vdd vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 a b 0.3e-15
C1 b a 0.2f
C2 a c 0.04e-15
C3 c b 40a
C4 a vdd 1e-15
C5 b vss 0.5e-15
C6 c c 1e-15
.ends block
