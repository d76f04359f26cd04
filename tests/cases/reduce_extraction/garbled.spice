* a made-up extracted netlist with a garbled value
.subckt block a b vss
C0 a b 0.3xf
.ends block
