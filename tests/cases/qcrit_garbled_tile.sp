* Capacitor tile cut off before its end, as a half-written file would be
.subckt botkeep_tile wwl0 wwl1 wwl2 wwl3 rwl0 rwl1 rwl2 rwl3 bl0 bl1 bl2 blb0 blb1 blb2 rbl0 rbl1 rbl2 strike_q strike_qb vdd vss
cnode strike_q vss 10f
bcomplement strike_qb vss v = v(vdd,vss) - v(strike_q,
