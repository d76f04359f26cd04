* The round tile with a capacitance written with a unit after its exponent
.subckt botkeep_tile wwl0 wwl1 rwl0 rwl1 bl0 bl1 blb0 blb1 rbl0 rbl1 strike_q strike_qb vdd vss
X0 vss strike_qb strike_q vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X1 strike_qb strike_q sky130_fd_pr__cap_mim_m3_1 l=2 w=2
C0 wwl0 vss 3e-15
C1 wwl0 rwl0 1e-15
C2 wwl1 vss 2e-15
C3 rwl1 vss 1.2e-15
C4 bl0 vss 4e-15
C5 bl1 blb0 2e-15
C6 blb1 vss 1e-15
C7 rbl0 strike_q 6e-16
C8 rbl1 vss 8e-16f
C9 strike_q strike_qb 1.5e-15
.ends botkeep_tile
