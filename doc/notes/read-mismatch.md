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

## Fourth attempt, at the cause
The design review of the first build (row 20) split sample 3's 213 ns into 48 ns from clk to rwl, 78 ns from rwl to rbl at 0.3 V, 40 ns to the sense node and 50 ns to q. Probes of the read bench at ss showed a fifth cause under them: vact sagged by 40 mV through every read, so rwl rose only to 0.56 V and the sense PMOS started reverse biased (doc/notes/vact-sag.md). We changed the periphery and left the cell alone:

- The read and write clock gates take clk directly, two stages fewer (clk to rwl 44 to 30 ns at ss).
- sensed drives the output pull-down stack itself (doc/notes/sense-path.md).
- The header is twice as wide and the reservoir twice as large.

With the array's wire loads from the drawn tile, `signoff sim signoff/botkeep.toml read write --corner ss,fs` (schematic) gave 134.5 ns nominal at ss and 100.5 to 164.1 ns over the three samples at ss and fs, against the own row's 180 ns. The one-column slice gave a mean of 142.3 ns and mean plus 3 sigma of 178.4 ns over 30 samples at ss (`signoff sim signoff/botkeep.toml slice_read --corner ss`).

## The backed-out third attempt
The third attempt (a 1.68 um read stack) was backed out for a power figure that unwritten cells had inflated. We reran it with every cell written, on the control block of the fourth attempt and the estimated wire loads: active power at tt was 0.764 uW against 0.756 uW with the 1.26 um stack (experiment copy of the power bench with an .ic on every cell, schematic). It would fit the power row now, but the fourth attempt meets the read rows without it, so the drawn cell keeps the 1.26 um stack.
