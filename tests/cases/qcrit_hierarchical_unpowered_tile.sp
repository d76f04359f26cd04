* The hierarchical tile with its dummy unpowered: the dummy's vcell is a net of its own
.subckt botkeep_tile wwl0 rwl0 bl0 bl1 blb0 blb1 rbl0 rbl1 strike_q strike_qb vdd vss
xdummy_m1_0 vss vss vdd vdd vdd dummy_q_m1_0 dummy_qb_m1_0 dummy_source_m1_0 vdd vss botkeep_bitcell
xcell_0_1 wwl0 rwl0 bl1 blb1 rbl1 q_0_1 qb_0_1 vdd vdd vss botkeep_bitcell
xcell_0_0 wwl0 rwl0 bl0 blb0 rbl0 strike_q strike_qb vdd vdd vss botkeep_bitcell
.ends botkeep_tile
