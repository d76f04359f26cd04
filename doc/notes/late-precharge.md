# Precharge returned late and a data latch missed its setup at ss

## What we saw
In mismatch sample 1 of the write bench at ss (0.6 V, 0 C), one column wrote stale data. pchb fell 310 ns after clk fell, and the data latch then took another 250 ns to pass the new d, past the next rising edge.

## Cause
- The replica wordline fell late. Its inverter PMOS had just been lengthened to 0.5 um for active power, its NMOS stack was 2 um, and wclkb rose through a 2 um PMOS into about 320 fF of NOR gates.
- The latch output inverters and input buffers had 1 um PMOS, which were kept from an earlier fix against input coupling. That fix became unnecessary once the inputs were buffered on vact.

## Fix
The replica inverter is back to 0.35 um, the replica NMOS stack is 3 um, and wclkb and rclkb rise through 4 um PMOS. The latch input buffers and output inverters have 0.5 um PMOS. Only the clocked feedback PMOS keeps 1 um, for its off-state leakage at fs.
