# Reads and writes fail at ss, 0 C and 0.55 V

## What we saw
The datasheet's read sweep at ss and 0 C (`make datasheet-runs`, read bench, schematic macro) ran one point below the specification's rail, at 0.55 V. Two of its four reads came back wrong, 32 of 64 bits. The first read's crossings never came, so signoff voided the run on its failed measures, and the access time that the bench printed (1359 ns) is a crossing in a later cycle. The cells of word 12, written with ones 2 us before the measured window, still had |q - qb| of only 0.217 V at its start.

At 0.6 V and above the same bench read every bit, and the access time roughly doubled with each 50 mV step down.

| Supply | Read access | Bit errors |
|---|---|---|
| 0.75 V | 35.0 ns | 0 |
| 0.7 V | 44.3 ns | 0 |
| 0.65 V | 64.3 ns | 0 |
| 0.6 V | 134.6 ns | 0 |
| 0.55 V | not measured | 32 of 64 |

## Cause
We reran the 0.55 V deck in ngspice with measures on the cells, the read bitline of bit 0 and its sense node.

- The write of ones into word 12 had not reached its crossing by the end of the high phase (q of cell 12_0 at 0.03 V). The cell crossed later on its own, and q was still at 0.36 V 2 us after the write and 0.42 V 5 us after it.
- The first read of word 3, 2 us after it was written with zeros, found its qb at 0.48 V. rbl0 fell only to 0.41 V in the 500 ns high phase, above the sense trip near 0.7 vdd (0.39 V), and the sense node never rose. q was pulled up instead.
- The next read of word 3, 4 us after its write, took rbl0 to 0.23 V, but only near the end of the high phase, after q had been sampled.

The access devices, the pull-ups and the read stack all run in weak inversion at ss and 0 C. Each 50 mV less of gate drive costs them more than half their current, so the write no longer finishes and the read no longer trips the sense inside the 500 ns high phase.

## Fix
None. 0.55 V is below the specification's 0.6 V rail, and no row runs there. The datasheet gives 0.6 V as the least supply for any access. Data is held down to 0.5 V at 70 C, as the retention stretch row shows, but it must not be read or written there.
