# Unwritten cells inflated the power figure

## What we saw
The power bench at tt measured 0.99 uW against the 1 uW row. 14 of its 16 words were never written, so 224 cells started at the operating point, which ngspice settled at the cell's balance point near 0.38 V. They stayed there until about 8.6 us and drew crowbar current inside the averaging window. With every cell given a written state the same bench read 0.76 uW (design review of the plan, review of the first build, row 14). The read and write benches had the same cells, at 0.31 V through the whole write bench at ss.

## Cause
A symmetric latch with no mismatch has no reason to leave its balance point, and an operating point finds it there. The benches wrote only the words they measured.

## Fix
- Every macro bench gives every cell a written state by an .ic on q and qb, and every output keeper a defined start, and its expected memory starts with the same words, so reads of words never written are checked too.
- 544 forced nodes made the operating point about twenty times slower, so every transient takes uic and the periphery settles during the standby that opens every bench (doc/notes/bench-measures.md).
- Every bench prints least_cell_split_v, the least |q - qb| of the array at the start of its measured window. It was within 0.4 mV of vdd in every run we read.

The power bench at tt then measured 0.775 uW on the first build's circuits (`signoff sim signoff/botkeep.toml power --corner tt`, schematic, estimated loads) and 0.813 uW on this build's with the extracted array loads (doc/notes/time-step.md).
