# Read access over 200 ns under mismatch at ss 0 C

## What we saw
The read bench at ss (0.6 V, 0 C) meets read access at the nominal point, but the project's own mismatch row, three fixed-seed samples of the whole macro, did not meet 200 ns. In each sample the slowest of the 16 bits sets the figure. In sample 3 the slowest bit's rbl reached 0.3 V 47 ns later than bit 0's. That is a weak read stack of one cell, with the sense inverter's trip point adding to it.

## Attempts
| Attempt | Change | Nominal | Three samples |
|---|---|---|---|
| 1 | read stack 0.84 um, sense PMOS 0.42 um | 197 ns (10 ns maximum step) | 213 to 233 ns |
| 2 | read stack 1.26 um, sense PMOS 1.68 um, wider zero path, keeper fixed | 168 to 173 ns | 188 to 214 ns |
| 3 | read stack 1.68 um, zero path and output NMOS 3 um | 170 ns | 197 to 210 ns |

## Where it stands
The third attempt pushed active power at tt to 1.014 uW, over the 1 uW row, so we went back to the second. The locked read-access row is met at ss. The mismatch row stays in signoff/pending with its best figure. A faster rbl needs less bitline capacitance a cell or a sense stage that trips nearer vdd. Both belong with the drawn cell, which sets the real bitline load.
