# Write restore under mismatch with the cell rail

## What we saw
The write bench at ss, 0 C and 0.6 V, on the macro with the cells' rail vcell, restores the new high node to 0.9 vdd in 550.5 ns on the nominal netlist (508 ns in the last CI run, with the pull-ups on vdd). Of its three mismatch samples, two restore in 646.4 and 665.2 ns. In sample 1, cell 7_8 restores 1079.4 ns after the edge of the write of zeros, 79 ns after the next edge. The architecture's budget allows the restore up to the next edge (design review, row 1). The read of the same word in the next cycle still read right, because qb of cell 7_8 was at 0.527 V at that edge.

Run: `signoff sim signoff/botkeep.toml write --corner ss --out FOLDER` on 8cf9b02, schematic.

## Cause
- While the write's wordline is high, each of the 16 written cells draws current from vcell through the pull-up of its old high node, which the access device holds near bl at 0 V until the cell flips. The eight 4 um headers carry that current, so vcell droops. In sample 1 it fell 4.5 mV at its lowest, at the wordline's fall, and 2.6 mV on average over the cycle.
- The pull-up that restores the new high node runs in weak inversion at ss 0 C, so 4.5 mV less on its source costs about 14% of its current.
- Cell 7_8 of sample 1 is weak in itself. At the wordline's fall its new high node stood at 0.355 V, against 0.42 to 0.58 V for the other 15 cells of the row. The same sample with every cell's vcell tied to vdd (the array's cell lines edited in the run's deck, which leaves every mismatch draw in place) restores in 949.3 ns, 5% inside the next edge.

| Sample 1, ss 0 C 0.6 V | Restore of cell 7_8 (ns) | New high node at the wordline's fall (V) | Standby at ff, worst clock case (pA a bit) |
|---|---|---|---|
| vcell tied to vdd | 949.3 | 0.377 | 412.2 (the last CI run) |
| headers 4 um, as built | 1079.4 | 0.355 | 199.0 |
| headers 8 um | 1034.6 | | 210.4 |
| headers 16 um | 991.6 | | 270.4 |

The header widths were edited in copies of the sample's write deck and of the standby deck at ff, with the lone group's header in step. All figures are from the schematic.

## Fix
Not found. A wider header cuts the droop but raises the rail in sleep, and with it the array's leakage: 16 um a copy brings the sample inside the next edge by 8 ns and puts standby over the goal of 250 pA a bit. The headers stay at 4 um. The cell itself leaves only 5% margin in this sample with vcell on vdd, so a fix belongs with the cell's restore (note "Written high node restored too slowly at ss 0 C"), or with a decoupling capacitance on vcell large enough to carry the 16 cells' current through the 500 ns high phase, which we have not sized.

The slice's 30 samples at ss, which time cell 7_5 only, restored in at most 708.9 ns (mean 596.0 ns, sigma 55.8 ns), so this is a tail that the slice's rows do not see.

## On the extracted array
With the drawn array the netlist holds the ring of dummy cells, so the three whole-macro samples at ss are new draws. In the CI run of 16e6a86 (extracted array, 6 um write drivers) they restore in 853.6, 910.2 and 830.4 ns, and the nominal ss cell in 646.5 ns, all before the next edge at 1 MHz. Nothing was changed to bring this about, so the tail above still stands; the pending list no longer holds it, since no sample now misses the edge.
