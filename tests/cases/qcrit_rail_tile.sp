* Capacitor node whose latch runs from the cells' rail: it flips when strike_q crosses vcell/2,
* whatever vdd is, and draws nothing from vdd
.subckt botkeep_tile wwl0 wwl1 wwl2 wwl3 rwl0 rwl1 rwl2 rwl3 bl0 bl1 bl2 blb0 blb1 blb2 rbl0 rbl1 rbl2 strike_q strike_qb vcell vdd vss
cnode strike_q vss 10f
* regeneration with a 50 ns time constant at vcell/2, stable at vss and vcell
bregen vss strike_q i = 4*10f/50n*(v(strike_q,vss)-v(vcell,vss)/2)*v(strike_q,vss)*(v(vcell,vss)-v(strike_q,vss))/(v(vcell,vss)*v(vcell,vss))
bcomplement strike_qb vss v = v(vcell,vss) - v(strike_q,vss)
.ends botkeep_tile
