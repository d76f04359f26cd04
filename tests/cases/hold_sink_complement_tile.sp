* Three behavioural latches on the cells' rail; a 1 nA sink on strike_qb, low in the written data,
* holds it 0.1 V below the rail in the complement above a rail of 0.2 V and flips it below
.subckt botkeep_bitcell wwl rwl bl blb rbl q qb vcell vdd vss
cq q vss 10f
cqb qb vss 10f
* each node is driven toward vcell or vss through 10 nS by the other
bq vss q i = 1e-8*(v(vcell,vss)/(1 + exp((v(qb,vss) - v(vcell,vss)/2)/0.01)) - v(q,vss))
bqb vss qb i = 1e-8*(v(vcell,vss)/(1 + exp((v(q,vss) - v(vcell,vss)/2)/0.01)) - v(qb,vss))
.ends botkeep_bitcell
.subckt botkeep_tile wwl0 rwl0 bl0 blb0 rbl0 strike_q strike_qb vcell vdd vss
xcell_0_0 wwl0 rwl0 bl0 blb0 rbl0 q_0_0 qb_0_0 vcell vdd vss botkeep_bitcell
xcell_0_1 wwl0 rwl0 bl0 blb0 rbl0 strike_q strike_qb vcell vdd vss botkeep_bitcell
xcell_0_2 wwl0 rwl0 bl0 blb0 rbl0 q_0_2 qb_0_2 vcell vdd vss botkeep_bitcell
* 1 nA out of strike_qb: held as a high node at a rail above 0.2 V
isink strike_qb vss 1n
.ends botkeep_tile
