# clk parked high leaked 107 nA in standby

## What we saw
A rerun of the standby bench at ff (0.75 V, 70 C) with clk raised at 40 us and held high measured 840 pA a bit, against 357 pA with clk low (design review of the plan, review of the first build, row 18).

## Cause
The clock input inverter sat on vdd with an lvt PMOS of 0.84 x 0.35 um, which is off with clk high and leaks about 107 nA at ff 70 C.

## Fix
The clock input inverter now sits on vact, which is off in standby, and the read and write clock gates (NAND3 on vdd, whose output is held high by ce_on in standby) take clk directly. With clk high, no off PMOS on a live rail sees clk. The standby bench at ff then measured 382.6 pA a bit with clk parked low and 382.7 pA with clk parked high from 1 us into standby (experiment copy of the standby bench, schematic). The wordline clock gates taking clk directly also saved two stages, about 14 ns, on every access.
