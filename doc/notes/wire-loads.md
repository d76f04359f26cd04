# Extracted wire loads slow the read and raise active power

## What we saw
The first extraction of the drawn tile (`signoff extract signoff/botkeep_tile.toml botkeep_tile`, extracted tile) gave a cell's wire load as 2.31 fF on wwl, 1.77 fF on rwl, 1.22 fF on bl, 1.37 fF on blb and 1.28 fF on rbl, coupling included. The array had assumed 0.42 fF on each wordline and 0.54 fF on each bitline. With the extracted loads in the array, the read bench at ss measured 200.1 ns against the 200 ns row, where the same tree with the estimate measured 172.3 ns (`signoff sim signoff/botkeep.toml read --corner ss --samples 0`, schematic macro).

## Cause
- The cell is 6.7 x 4.9 um, not the assumed 3.5 x 4.5 um. The 2 um pull-ups side by side set its width, and the MIM's 1.34 um keep-out for other metal3 sets the least pitch of the capacitors.
- wwl ran 0.15 um from the vss rail and 0.15 um from rwl along the whole row, and the bitlines of neighbouring columns ran 0.3 um apart.
- rbl ran under the MIM's bottom plate for 2.4 um of every cell, which coupled it to q by 0.37 fF a cell.

## Fix
- Wordlines and bitlines are at minimum width between the cells' pads. The wordlines are 0.38 um apart and the bitlines of neighbouring columns 0.54 um apart.
- The MIM sits over the q half of the cell, clear of rbl. rbl fell to 0.99 fF a cell, while bl rose to 1.29 fF under the bottom plate's contact end.
- The array takes the final figures, listed in the layout notes (Tile layout, Extracted capacitance).

The read bench at ss then measured 194.4 ns and the write bench 163.9 ns at ss (150.8 ns worst with the estimate). Both runs are on the schematic macro with the new array.

## Afterwards
The power bench at tt measured 1.053 uW with the extracted loads on the first build, against the 1 uW row and 0.992 uW with the estimate (`signoff sim signoff/botkeep.toml power --corner tt --samples 0`). By C V^2 on each line, about two thirds of the 62 nW rise comes from bl and blb in the writes, and a fifth from rbl in the reads. Both figures also carried the crowbar current of cells that the bench never wrote. With every cell written and the control block of this build, the same bench measured 0.813 uW at a 5 ns maximum step (doc/notes/time-step.md), so the row is met with the extracted loads and no cut in the cell was needed.
