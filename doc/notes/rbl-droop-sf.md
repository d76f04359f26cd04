# An rbl holding a one droops 109 mV at sf over a 20 us high phase

## What we saw
The hold_one bench reads a word of ones with clk held high for 20 us and prints the largest fall of any rbl below vdd over that phase. In the CI run on commit 151a418 (schematic) it read 0.47 mV at ff 0.75 V 70 C, 0.45 mV at ff 0.6 V, 0.14 mV at fs 70 C and 109.3 mV at sf (0.6 V, 70 C). Every q was still right at the end of the phase at all four corners.

## Cause
The plan holds an rbl at vdd through a long high phase by the leakage of its off lvt precharge PMOS, which at ff outweighs the 15 unselected read stacks. At sf the PMOS is slow and the NMOS fast, so the read stacks draw more than the precharge device supplies, and rbl falls until the two balance. The sense trip is lowest at sf too, which is why q held.

## What follows
- No fix was made, because no bit failed. The datasheet states 20 us as the longest high phase run, and the 109 mV at sf beside it.
- A high phase longer than 20 us at sf has not been run. If a longer stopped-high clock is to be guaranteed, the bench should run it to the balance point, or the column should get the rbl keeper that the design review found to fit (about 0.25 nA at 70 C against 75 nA of read current at ss 0 C).
