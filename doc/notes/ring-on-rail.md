# The dummy ring lowers the cells' rail in sleep

## What we saw
With the array drawn, the macro's benches take its ring of 68 dummy cells as well as the 256 cells. The rail that the cells settle to in sleep fell at every corner. In the CI run of 9010a7a (sleep_hold, extracted array):

| Corner, supply | Before the array was drawn | With the drawn ring |
|---|---|---|
| ff 70 C, 0.6 V | 0.390 V | 0.363 V |
| fs 70 C, 0.6 V | 0.390 V | 0.352 V (0.357 V at the start of the 400 us) |
| sf 70 C, 0.6 V | | 0.377 V |
| fs 0 C, 0.6 V | | 0.398 V |

Every word still read back after 400 us asleep at every corner and both rail ends (0 of 256 wrong). The retention bench at 0.5 V and 70 C lost 128 of 256 bits at fs as before and held at the other four corners.

## Cause
The ring is drawn from the cell's own procedure, so each dummy is a latch on the vcell line of its row, as the tile's ring is. 68 more latches leak from vcell, about a quarter more than the 256 cells alone, while the eight headers and followers stay as they were. The schematic array with the ring gave the same rail as the extraction (0.3628 against 0.3627 V at ff), so it is the ring's devices and not the wiring.

## What it moves
The tile's sleep rows were set from the former lowest rail: critical charge in sleep at 0.389 V and the tile's hold under mismatch at 0.339 V, 50 mV below it. They still run there, and their descriptions say so. At the new lowest rail we ran:
- `signoff sim signoff/botkeep.toml qcrit --corner tt,ss,ff,sf,fs --at vdd=0.6 --at vcell=0.352 --samples 0` on 42392a6 (extracted tile): 9.29 to 10.09 fC at tt, ff, sf and fs, above the guaranteed 8 fC. At ss 0 C the search ended undecided, since the cell regenerates too slowly for its fixed count of extensions, so ss gave no figure.
- `signoff sim signoff/botkeep.toml tile_hold --corner tt,ss,ff,sf,fs --at vcell=0.302` on 42392a6 (30 samples each, extracted tile): no bit lost at tt, ss, ff and sf, at 0 C and at 70 C. At fs 0 C two samples lost one bit each, and one sample's operating point did not converge. At fs 70 C 19 samples lost bits (at most 32) and 11 did not converge.

## Attempts
1. Headers of 5 um instead of 4 (schematic array with its ring, `sleep_hold --corner fs,ff --at vdd=0.6 --schematic`): the rail settled at 0.362 V at ff and 0.365 V at fs 70 C, no higher at ff and lower at fs 0 C (0.383 V). The headers are off in sleep and do not set the level, so this was not kept.

## Fix
The ring needs no supply. The dummy cell's pull-up drains are not joined to its storage nodes, so its latch draws nothing from vcell and the rail sees the 256 cells alone. A first form without the contact from the pull-up sources to the vcell line left those sources floating, which the tile-hold tool's operating point could not settle at fs 0 C. The ring alone did not leave enough margin under mismatch at fs 70 C, so the headers also became 0.9 um long (note "Cells lost in sleep at fs 70 C under mismatch").
