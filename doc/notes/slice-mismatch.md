# Slice read at ss and write at fs over 200 ns under mismatch

## What we saw
The slice rows hold mean plus 3 sigma over 30 fixed-seed samples to 200 ns. Two of the four miss on the schematic at commit 01425a2.

| Row | Corner | Mean | Sigma | Mean + 3 sigma | Worst sample |
|---|---|---|---|---|---|
| slice_read_access | ss | 183.9 ns | 16.2 ns | 232.4 ns | 232.8 ns (8) |
| slice_write_time | fs | 166.0 ns | 21.4 ns | 230.2 ns | 212.7 ns (30) |

Read at fs (132.3 ns) and write at ss (178.1 ns) are met. Every sample read back with no bit error.

## Cause
We reran the slowest and the fastest sample of each miss in ngspice with probes on the access path.

| Read at ss, third read | Sample 8 | Sample 18 | Nominal |
|---|---|---|---|
| clock edge to rwl7 at 0.3 V | 48.5 ns | 44.6 ns | 43.5 ns |
| rwl7 to rbl5 at 0.3 V | 105.9 ns | 47.7 ns | 64.6 ns |
| rbl5 to the sense node at 0.3 V | 40.0 ns | 26.4 ns | |
| sense node to q5 at half of vdd | 38.4 ns | 43.0 ns | |
| total | 232.8 ns | 161.8 ns | 184.8 ns |

- The read spread is the discharge of rbl through one cell's read stack, with the sense inverter's trip point adding to it. The nominal read at ss already uses 185 ns of the 200, so sigma would have to stay under 5 ns. The slice figure is also about 12 ns above the whole macro's (see the section "Checks of the bench" in "One-column slice").
- In the write at fs the bitline falls to 0.3 V about 60 ns after the edge in both samples (30 and 3). The cell then takes 153 ns (sample 30) against 72 ns (sample 3) to its crossing. That is the slow access NMOS of one cell against its fast pull-up, the case already seen on the whole macro in "Write time over 200 ns under mismatch at fs 0 C".

## Fix
The slice only measured; the fix came in the control block. Two clock stages were taken off the way to the wordlines, the header was doubled and the reservoir doubled, so vact no longer sags through an access (doc/notes/vact-sag.md). With the array's extracted wire loads, `bash .ci/run` in a fresh clone of commit a30e068 gave mean plus 3 sigma of 178.4 ns for the slice read at ss and 175.8 ns for the slice write at fs, both met, and both rows have left signoff/pending. The figures above are kept as they were measured on commit 01425a2.
