* Capacitor node that leaks to vss, so a high node flips with no charge at all
.subckt botkeep_tile wwl0 wwl1 wwl2 wwl3 rwl0 rwl1 rwl2 rwl3 bl0 bl1 bl2 blb0 blb1 blb2 rbl0 rbl1 rbl2 strike_q strike_qb vdd vss
cnode strike_q vss 10f
rleak strike_q vss 1meg
bcomplement strike_qb vss v = v(vdd,vss) - v(strike_q,vss)
.ends botkeep_tile
