# Cell rails and taps for the 16 x 16 array

The array gets a rail of its own for the pull-up sources, vcell. The cell's n-well stays on true vdd, and the NMOS sources and substrate taps stay on vss as they are today. In sleep vcell is lowered by leakage balance, so the pull-ups see a reverse body bias of 0.1 to 0.25 V and leak a third of what they leak today at ff 70 C. The choice rests on the runs in the deep-retention note (lowered array rail). All figures here are from the schematic.

## Rails of the cell

| Rail | Carries | Level awake | Level in sleep |
|---|---|---|---|
| vcell | sources of xpull_up_q and xpull_up_qb | vdd, through the array headers | 0.41 to 0.51 V, by corner |
| vdd | n-well taps only (pull-up bodies) | vdd | vdd |
| vss | NMOS sources, substrate taps | 0 V | 0 V |

The bitlines stay precharged from vdd in sleep, as today, so the access and read devices see the same bias as now.

## Where the taps go

- The n-well tap stays in every cell, under a true vdd line. The pull-up sources move from today's metal1 vdd rail to a vcell line of their own in the n-well band, so the cell carries two lines there (vdd for the tap, vcell for the sources). The drawn cell must show that both fit in its 4.9 um height. If they do not, the n-well taps may move to the dummy columns of the ring and to tap cells inside the row, within the kit's tap-distance rule, and the in-cell vdd line goes.
- The substrate taps stay in every cell on vss. The raised source rail, which would have taken them out of the cell, was rejected (deep-retention note, second attempt).
- vcell runs as one net over the whole array (a strap on metal4 between the MIM contacts, as vdd and vss do today), so every header serves the row being written.

## Numbers that decide it

| Figure, ff 70 C 0.75 V | Today | Lowered vcell | Raised source |
|---|---|---|---|
| Off pull-up, one cell (cell_leakage bench) | 273 pA | | |
| Array, a bit (slice) | 302.6 pA | 86.4 pA | 256.7 pA |
| Macro estimate, a bit (array + control 57 + rest 22) | 381.6 pA | 165.4 pA | 335.7 pA |
| Data held at all five corners in sleep | yes | yes | no (fs) |

- The off pull-up is 88% of a cell's 305 pA at ff (cell_leakage bench, ff), so only a rail that reaches the pull-up's body bias cuts standby.
- The bitlines feed 27 pA a bit at ff through the access device on the low node (17.7 pA) and the read stack (12 to 13 pA). A lowered vcell does not touch that.

## What the array needs besides the cell

Eight copies, one for every 32 cells, at the array's edge:

| Device | Type and size (um) | Drain | Gate | Source | Body |
|---|---|---|---|---|---|
| array header | pfet_01v8_lvt 1 / 1 | vcell | asleep | vdd | vdd |
| follower | nfet_01v8_lvt 0.42 / 1 | vdd | vdd | vcell | vss |

The header's size is still open: at 1 um a copy a full-row write at ss 0 C restores too slowly (deep-retention note). See that note for the status.
