# Bench measures returned garbage

## What we saw
In the write bench every measure after the first few returned values near 1e223.

## Cause
The generated control code stored intermediate results with `let time = ...`. That overwrote the transient's scale vector, so every later measure interpolated against garbage.

## Fix
The intermediate vector is now named `elapsed`. Comparisons use a scalar `level`, the supply at the end of the run, instead of the whole v(vdd) vector.

# Least cell split read 1e9

## What we saw
The first read bench with measure loops printed least_cell_split_v = 1e9 at tt, and signoff voided the run on 256 warnings that a vector split{1}_{0}_0 was not available.

## Cause
The loops name each measure split{$moment}_{$row}_$bit. ngspice expands the braces in meas and let, but not in the condition of an if, which then reads a missing vector as false and goes on with only a warning.

## Fix
Every loop copies a braced measure into a plain vector with let before it tests it. The measure tests hold the least split to known values, and a loop that tests a braced name directly fails them.

# Written start cost a minute a run

## What we saw
With an .ic on every q and qb (544 nodes), the read bench at ss took 176 s in place of 74 s, with the same 1228 time points. A 20 ns run of the same deck spent 81 s in its operating point against 3.5 s without the .ic lines. .nodeset in place of .ic took 50 s.

## Cause
ngspice forces each named node during the operating point, and with this many forced nodes every iteration of the solver became about ten times slower.

## Fix
Every transient takes uic, so ngspice skips the operating point. The named nodes start at their written values and every other node at 0 V. The periphery settles during the standby that opens every bench (1 us or more, with clk low and ce low), and the same 20 ns run spent 1.7 s in analysis.
