# Bench measures returned garbage

## What we saw
In the write bench every measure after the first few returned values near 1e223.

## Cause
The generated control code stored intermediate results with `let time = ...`. That overwrote the transient's scale vector, so every later measure interpolated against garbage.

## Fix
The intermediate vector is now named `elapsed`. Comparisons use a scalar `level`, the supply at the end of the run, instead of the whole v(vdd) vector.
