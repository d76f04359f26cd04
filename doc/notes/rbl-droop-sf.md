# An rbl holding a one droops 109 mV at sf over a 20 us high phase

## What we saw
The hold_one bench reads a word of ones with clk held high for 20 us and prints the largest fall of any rbl below vdd over that phase. In the CI run on commit 151a418 (schematic) it read 0.47 mV at ff 0.75 V 70 C, 0.45 mV at ff 0.6 V, 0.14 mV at fs 70 C and 109.3 mV at sf (0.6 V, 70 C). Every q was still right at the end of the phase at all four corners.

The design review (row 37) stretched the phase to 200 us at sf 0.6 V. rbl fell to 0.41 V at 40 us and 0.11 V at 200 us without levelling off, and every q fell between 40 and 60 us (between 60 and 80 us at 0.75 V). A clock stopped high after a read of ones lost the word, and sleep could not save it, since the sleep pin acts only when clk falls.

## Cause
The plan held an rbl at vdd through a long high phase by the leakage of its off lvt precharge PMOS, which at ff outweighs the 15 unselected read stacks. At sf the PMOS is slow and the NMOS fast. The stacks draw 0.30 nA and the precharge PMOS supplies 11 pA of it, so rbl falls until the sense trips.

## Fix
Each sense block now has a keeper on rbl, a pfet_01v8 of 0.42 x 0.5 um gated by the sense output, which is on while rbl holds a one. The note "The rbl keeper: an lvt keeper slowed reads at fs by 15 ns" gives its sizing.

The hold_one bench now holds clk high for 200 us, checks q at the end, and prints the largest fall of any rbl over the phase (rbl_droop_mv) and over its last 20 us (rbl_droop_last20_mv). Own runs on commit 1c90796, schematic, one run a corner:

| Corner | Supply | Bits wrong | Largest fall below vdd | Fall over the last 20 us |
|---|---|---|---|---|
| sf, 70 C | 0.6 V | 0 of 48 | 7.17 mV | 0.005 mV |
| sf, 70 C | 0.75 V | 0 of 48 | 0.78 mV | 0.002 mV |
| ff, 70 C | 0.6 V | 0 of 48 | 0.32 mV | 0.002 mV |
| ff, 70 C | 0.75 V | 0 of 48 | 0.12 mV | 0.002 mV |
| fs, 70 C | 0.6 V | 0 of 48 | 0.11 mV | 0.001 mV |

- rbl falls by less than 0.01 mV over the last 20 us at every corner, so it has levelled off where the keeper meets the leak. We have run 200 us and no longer.
- In the keeper block bench (commit 2250c8d) rbl at sf 70 C 0.6 V dips 7.3 mV at 1 us, as rwl rises, and sits 5.5 mV below vdd from 10 us on. The worst of 30 fixed-seed mismatch samples of the block, in a scratch copy with the same keeper, sits 10.4 mV below. The sense trips 240 mV below vdd at sf (note "Sense output path took two gates after the sense node").
- Read access with the keeper, own runs on commit 2250c8d: 136.0 ns at ss (134.8 ns in the CI run without a keeper) and 89.7 ns at fs. Under three mismatch samples of the whole macro 149.5 to 171.6 ns at ss and 100.9 to 108.2 ns at fs, under the row's 180 ns. The slice's mean plus 3 sigma over 30 samples is 186.8 ns at ss (184.2 ns in the CI run) and 120.7 ns at fs, with 0 bits wrong in all 60 samples. With the maximum step divided by five at ss, read access was 136.9 ns, the three samples 151.2 to 171.8 ns and the slice 187.0 ns.
