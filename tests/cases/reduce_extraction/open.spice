* a made-up extracted netlist whose subcircuit is not closed
.subckt block a b vss
C0 a b 0.3e-15
