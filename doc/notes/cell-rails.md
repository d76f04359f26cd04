# Cell rails and taps for the 16 x 16 array

The array has a rail of its own for the pull-up sources, vcell. The cell's n-well stays on true vdd, and the NMOS sources and substrate taps stay on vss. In sleep vcell falls until the pull-ups, reverse-biased by their n-wells on vdd, leak no more than the array's headers supply, so at ff 70 C they leak about a third of what they leak on vdd. The choice rests on the 32-cell study in the deep-retention note, and the macro now runs it: 199.0 pA a bit in sleep at ff 70 C and 0.75 V (standby bench, schematic), against 412.2 pA with the pull-ups on vdd.

## Rails of the cell

| Rail | Carries | Level awake | Level in sleep |
|---|---|---|---|
| vcell | sources of xpull_up_q and xpull_up_qb | vdd, through the array headers | 0.410 to 0.645 V, by corner and supply (sleep_hold bench, CI run of b941390) |
| vdd | n-well taps only (pull-up bodies) | vdd | vdd |
| vss | NMOS sources, substrate taps | 0 V | 0 V |

The bitlines stay precharged from vdd in sleep, as today, so the access and read devices see the same bias as now.

## Where the taps go

- The n-well tap stays in every cell, under a true vdd line. The pull-up sources move from today's metal1 vdd rail to a vcell line of their own in the n-well band, so the cell carries two lines there (vdd for the tap, vcell for the sources). The redrawn cell carries both within its 4.9 um height, vcell at 3.29 to 3.61 um over the pull-ups and vdd at 4.0 to 4.31 um over the tap, and the tile passes DRC and LVS with them (layout note, Rails and taps). The fallback of tap cells in the row is not needed.
- The substrate taps stay in every cell on vss. The raised source rail, which would have taken them out of the cell, was rejected (deep-retention note, second attempt).
- vcell runs as one net over the whole array (a strap on metal4 between the MIM contacts, as vdd and vss do today), so every header serves the row being written.

## Numbers that decide it

| Figure | Pull-ups on vdd (last CI run) | Lowered vcell, study | Lowered vcell, macro | Raised source, study |
|---|---|---|---|---|
| Array in sleep, a bit, ff 70 C 0.75 V | 307 pA (macro) | 94.5 pA (slice) | 94.6 pA | 256.7 pA (slice) |
| Macro in sleep, a bit, ff, worst clock case | 412.2 pA | about 200 pA (estimate) | 199.0 pA | about 362 pA (estimate) |
| Data held at all five corners in sleep | yes | yes | yes, at 0.6 and 0.75 V and at fs 70 C; lost at fs 70 C with the supply at 0.5 V | no (fs) |
| Least critical charge in sleep, extracted tile | 16.39 fC at 0.6 V | 11.18 fC (sf, 0.40 V, proxy) | 10.42 fC (ff, vcell 0.389 V, n-wells on 0.6 V) | not run |
| Write restore, ss 0 C | 508 ns (macro) | 472 ns (slice study, against 432 ns there) | 550.5 ns (macro) | not run |

- The study's figures are the deep-retention note's (32-cell schematic slice). The macro's come from the standby, sleep_hold, qcrit and write benches on 8cf9b02, 980e7cb and da8fa57 (deep-retention note, "In the macro"). All but the critical charge are from the schematic.
- The off pull-up leaks 273 pA, 88% of a cell's 305 pA at ff (`signoff sim signoff/botkeep.toml cell_leakage --corner ff`, schematic), so only a rail that reaches the pull-up's body cuts standby.
- The bitlines feed 27 pA a bit at ff through the access device on the low node (17.7 pA) and the read stack (12 to 13 pA). A lowered vcell does not touch that.
- The headers cost write restore: one whole-macro mismatch sample at ss restores a cell 79 ns after the next edge (note "Write restore under mismatch with the cell rail").
- At fs 70 C the rail settles at 0.415 V, and three whole-macro mismatch samples keep every cell there over 500 us asleep (sleep_mismatch bench, CI run of b941390). It settled at 0.390 V before the array was drawn and at about 0.355 V while the ring's dummies drew on it (note "Cells lost in sleep at fs 70 C under mismatch").

## What the array has besides the cell

Eight copies, one for every 32 cells, typed out by scripts/generate_netlists.py into spice/botkeep_array.sp:

| Device | Type and size (um) | Drain | Gate | Source | Body |
|---|---|---|---|---|---|
| xheader_K | pfet_01v8_lvt 4 / 0.9 | vcell | asleep | vdd | vdd |
| xfollower_K | nfet_01v8_lvt 0.42 / 1 | vdd | vdd | vcell | vss |

asleep comes from the control block (spice/botkeep.sp). The rail devices are about 33 um of gate width for the whole array, drawn on the array's right edge (layout note, section Array). The headers were 1 um long until the note "Cells lost in sleep at fs 70 C under mismatch". The ring's dummies draw nothing from vcell.
