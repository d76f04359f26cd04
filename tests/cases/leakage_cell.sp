* Cell for the cell leakage bench's tests: switched conductances with known off currents
.subckt test_pfet d g s b
* 1 nS off, 750 pA at 0.75 V
bchannel s d i = v(s,d)*(1e-9 + 1e-6/(1 + exp((0.375 - v(s,g))/0.02)))
cjunction d b 1f
.ends test_pfet

.subckt test_nfet d g s b
* 0.2 nS off, 150 pA at 0.75 V
bchannel d s i = v(d,s)*(0.2e-9 + 1e-6/(1 + exp((0.375 - v(g,s))/0.02)))
cjunction d b 1f
.ends test_nfet

.subckt test_access d g s b
* 0.1 nS off, 75 pA at 0.75 V
bchannel d s i = v(d,s)*(0.1e-9 + 1e-6/(1 + exp((0.375 - v(g,s))/0.02)))
cjunction s b 1f
.ends test_access

.subckt test_cap top bottom
cplates top bottom 10f
.ends test_cap

.subckt botkeep_bitcell wwl rwl bl blb rbl q qb vcell vdd vss
xpull_down_q  q  qb vss vss test_nfet
xpull_down_qb qb q  vss vss test_nfet
xpull_up_q  q  qb vcell vdd test_pfet
xpull_up_qb qb q  vcell vdd test_pfet
xaccess_q  bl  wwl q  vss test_access
xaccess_qb blb wwl qb vss test_access
xcouple qb q test_cap
.ends botkeep_bitcell
