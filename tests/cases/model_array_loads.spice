* An array's subcircuit with a round capacitance on every line, and a block beside it whose capacitor
* the array's loads must not count: every bitline 2 fF, bl3 5 fF, blb0 4 fF, bl7 and rbl7 3 fF together
.subckt botkeep_ctrl clk vdd vss
Creservoir vact vss 1e-12
Cbl3 bl3 vss 9e-15
.ends botkeep_ctrl
.subckt botkeep_array wwl0 vdd vss
X0 blb6 wwl9 qb_9_6 vss sky130_fd_pr__nfet_01v8_lvt ad=0.4872 pd=3.94 as=0.4872 ps=3.94 w=1.68 l=0.25
C0 wwl0 vss 1e-15
C1 rwl0 vss 1e-15
C2 wwl1 vss 1e-15
C3 rwl1 vss 1e-15
C4 wwl2 vss 1e-15
C5 rwl2 vss 1e-15
C6 wwl3 vss 1e-15
C7 rwl3 vss 1e-15
C8 wwl4 vss 1e-15
C9 rwl4 vss 1e-15
C10 wwl5 vss 1e-15
C11 rwl5 vss 1e-15
C12 wwl6 vss 1e-15
C13 rwl6 vss 1e-15
C14 wwl7 vss 1e-15
C15 rwl7 vss 1e-15
C16 wwl8 vss 1e-15
C17 rwl8 vss 1e-15
C18 wwl9 vss 1e-15
C19 rwl9 vss 1e-15
C20 wwl10 vss 1e-15
C21 rwl10 vss 1e-15
C22 wwl11 vss 1e-15
C23 rwl11 vss 1e-15
C24 wwl12 vss 1e-15
C25 rwl12 vss 1e-15
C26 wwl13 vss 1e-15
C27 rwl13 vss 1e-15
C28 wwl14 vss 1e-15
C29 rwl14 vss 1e-15
C30 wwl15 vss 1e-15
C31 rwl15 vss 1e-15
C32 bl0 vss 2e-15
C33 blb0 vss 2e-15
C34 rbl0 vss 2e-15
C35 bl1 vss 2e-15
C36 blb1 vss 2e-15
C37 rbl1 vss 2e-15
C38 bl2 vss 2e-15
C39 blb2 vss 2e-15
C40 rbl2 vss 2e-15
C41 bl3 vss 2e-15
C42 blb3 vss 2e-15
C43 rbl3 vss 2e-15
C44 bl4 vss 2e-15
C45 blb4 vss 2e-15
C46 rbl4 vss 2e-15
C47 bl5 vss 2e-15
C48 blb5 vss 2e-15
C49 rbl5 vss 2e-15
C50 bl6 vss 2e-15
C51 blb6 vss 2e-15
C52 rbl6 vss 2e-15
C53 bl7 vss 2e-15
C54 blb7 vss 2e-15
C55 rbl7 vss 2e-15
C56 bl8 vss 2e-15
C57 blb8 vss 2e-15
C58 rbl8 vss 2e-15
C59 bl9 vss 2e-15
C60 blb9 vss 2e-15
C61 rbl9 vss 2e-15
C62 bl10 vss 2e-15
C63 blb10 vss 2e-15
C64 rbl10 vss 2e-15
C65 bl11 vss 2e-15
C66 blb11 vss 2e-15
C67 rbl11 vss 2e-15
C68 bl12 vss 2e-15
C69 blb12 vss 2e-15
C70 rbl12 vss 2e-15
C71 bl13 vss 2e-15
C72 blb13 vss 2e-15
C73 rbl13 vss 2e-15
C74 bl14 vss 2e-15
C75 blb14 vss 2e-15
C76 rbl14 vss 2e-15
C77 bl15 vss 2e-15
C78 blb15 vss 2e-15
C79 rbl15 vss 2e-15
C80 bl3 vss 3e-15
C81 blb0 vss 2e-15
C82 bl7 rbl7 1e-15
.ends botkeep_array
