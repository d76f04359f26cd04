# Cell rails and taps for the 16 x 16 array

The array gets a rail of its own for the pull-up sources, vcell. The cell's n-well stays on true vdd, and the NMOS sources and substrate taps stay on vss as they are today. In sleep vcell falls until the pull-ups, reverse-biased by their n-wells on vdd, leak no more than the array's headers supply, so at ff 70 C they leak about a quarter of what they leak today. The choice rests on the runs in the deep-retention note (lowered array rail). All figures here are from the schematic.

## Rails of the cell

| Rail | Carries | Level awake | Level in sleep |
|---|---|---|---|
| vcell | sources of xpull_up_q and xpull_up_qb | vdd, through the array headers | 0.41 to 0.53 V, by corner |
| vdd | n-well taps only (pull-up bodies) | vdd | vdd |
| vss | NMOS sources, substrate taps | 0 V | 0 V |

The bitlines stay precharged from vdd in sleep, as today, so the access and read devices see the same bias as now.

## Where the taps go

- The n-well tap stays in every cell, under a true vdd line. The pull-up sources move from today's metal1 vdd rail to a vcell line of their own in the n-well band, so the cell carries two lines there (vdd for the tap, vcell for the sources). The drawn cell must show that both fit in its 4.9 um height. If they do not, the n-well taps may move to the dummy columns of the ring and to tap cells inside the row, within the kit's tap-distance rule, and the in-cell vdd line goes.
- The substrate taps stay in every cell on vss. The raised source rail, which would have taken them out of the cell, was rejected (deep-retention note, second attempt).
- vcell runs as one net over the whole array (a strap on metal4 between the MIM contacts, as vdd and vss do today), so every header serves the row being written.

## Numbers that decide it

| Figure | Today | Lowered vcell | Raised source |
|---|---|---|---|
| Array in sleep, a bit, ff 70 C 0.75 V (slice) | 302.6 pA | 94.5 pA | 256.7 pA |
| Macro estimate, a bit, ff (array + control 57 + rest 22, clk parked) | 381.6 pA | 174 pA | 335.7 pA |
| Data held at all five corners in sleep | yes | yes | no (fs) |
| Least critical charge at the sleep rail (proxy, extracted tile) | 16.39 fC at 0.6 V (datasheet, CI run) | 11.18 fC (sf, 0.40 V) | not run |
| Write restore, ss 0 C (slice) | 432 ns | 472 ns | not run |

Runs: the deep-retention note's (schematic slice of 32 cells; critical charge from the extracted tile at the sleep rail's level).

- The off pull-up leaks 273 pA, 88% of a cell's 305 pA at ff (`signoff sim signoff/botkeep.toml cell_leakage --corner ff`, schematic), so only a rail that reaches the pull-up's body cuts standby.
- The bitlines feed 27 pA a bit at ff through the access device on the low node (17.7 pA) and the read stack (12 to 13 pA). A lowered vcell does not touch that.

## What the array needs besides the cell

Eight copies, one for every 32 cells, at the array's edge:

| Device | Type and size (um) | Drain | Gate | Source | Body |
|---|---|---|---|---|---|
| array header | pfet_01v8_lvt 4 / 1 | vcell | asleep | vdd | vdd |
| follower | nfet_01v8_lvt 0.42 / 1 | vdd | vdd | vcell | vss |

With these, a write at ss 0 C restores in 472 ns against 432 ns today, and vcell is back within 10 mV of vdd 644 ns after sleep falls at ss (deep-retention note, third attempt). The rail devices are about 33 um of gate width for the whole array, which fit in the dummy columns or beside the decoder.
