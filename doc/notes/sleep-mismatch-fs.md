# Cells lost in sleep at fs 70 C under mismatch

## What we saw
The sleep_mismatch bench holds a checkerboard in the whole macro for 500 us asleep with clk low, then 10 us with the clock running and 40 us with it parked high, wakes, and reads every word. It counts the cells whose storage nodes hold the opposite of their word at the end of the 500 us, before the wake and after it. At fs, 0.6 V and 70 C, with the drawn array and its ring of 68 dummy latches on the cells' rail, two of three fixed-seed samples lost cells:

| Sample | vcell at 1 us | Cells lost | Bits read wrong |
|---|---|---|---|
| 1 | 0.3617 V | 0 | 0 |
| 2 | 0.3583 V | 1 | 1 |
| 3 | 0.3547 V | 2 | 2 |

Run: `signoff sim signoff/botkeep.toml sleep_mismatch --corner fs --at temp=70 --at vdd=0.6 --samples 3` on b3a510f (extracted array). The nominal macro kept every bit in the sleep_hold bench at the same corner, which is why no bench had shown it.

## Cause
- In sleep the headers are off, and their leakage is most of what holds vcell up where the pull-ups leak most. At fs the lvt PMOS of the headers and of the cells' pull-ups are both fast, so the rail settles where the headers' leakage meets the cells'. The drawn ring put 68 more latches on vcell, 27% more load, and the rail fell from 0.390 to about 0.355 V.
- At fs the pull-down of a cell's low node is a slow nfet_01v8 whose gate sits at vcell. Below about 0.37 V it no longer holds against the fast pull-up's leakage in the weakest cells, the low node creeps up over hundreds of microseconds and the cell flips.
- One group of 32 cells on a forced rail at fs, 70 C and 0.6 V, own deck outside the project: with 24 fixed-seed samples (768 cells) 17 cells were lost at 0.33 V and 4 at 0.35 V. With 150 samples (4800 cells) 3 were lost at 0.36 V, none at 0.37 V with one cell closed to 0.09 V, and none at 0.38 and 0.39 V, whose least held splits were 0.29 and 0.34 V.

## Attempts
The header's leakage against its size, one device at fs 70 C with 0.39 V on its drain, own deck: 4 / 1 um 7.26 nA, 5 / 1 um 7.62 nA, 8 / 1 um 9.50 nA, 4 / 0.9 um 8.85 nA, 4 / 0.8 um 11.35 nA. The kit's width bins make the width a poor handle and the length a good one. At ff, 70 C and 0.75 V, which sets standby, each leaks about 3.5 times less than at fs and 0.6 V.

1. The ring off the rail, each dummy's pull-up sources on a net of their own (schematic array, `signoff sim signoff/botkeep.toml sleep_mismatch --corner fs --at temp=70 --at vdd=0.6 --samples 3 --schematic`): vcell 0.392, 0.388 and 0.386 V, no cell lost.
2. The same with headers of 4 / 0.9 um: vcell 0.419, 0.415 and 0.413 V, no cell lost. Standby at ff, 0.75 V and 70 C read 211.1 pA a bit (schematic), against 207.5 before.
3. The floating sources of attempt 1 made the tile-hold tool's operating point unreliable: at fs 0 C, 22 of 30 samples ended in gmin stepping and the rest lost 12 to 23 of 24 values, every cell in the state it preferred. Starting the ring's nets at 0 V mended ff but not fs 0 C, where the cold junctions leave the floating sources with no defined level. The dummy therefore keeps its sources on vcell and leaves its pull-up drains apart from its storage nodes, so the drains follow vcell through their pull-ups and the latch still draws nothing from vcell. Its q and qb reach vss only through off devices, and a tool that solves an operating point must still start them at 0 V: without that, the CI run of 834270f left most cells of the tile at tt, sample 15, near their balance point (20 of 24 values lost).

## Fix
- The dummy (spice/botkeep_dummy.sp, and botkeep_dummy in the layout) has the cell's devices and MIM, but the local interconnect from each storage node stops short of its pull-up's drain. q and qb sit at vss through the pull-downs and access devices, and each drain follows vcell through its pull-up, which they keep on.
- The critical-charge and tile-hold tools leave out a latch whose pull-ups draw from no port of the tile, and start its nodes at 0 V. The tile's ring no longer counts as cells, so the tile-hold rows check 24 values a sample instead of 60.
- The eight headers are 4 / 0.9 um instead of 4 / 1 um.

| Figure | Ring on the rail, 4 / 1 um headers | Fixed |
|---|---|---|
| sleep_mismatch, fs 70 C 0.6 V, vcell at 1 us | 0.3547 to 0.3617 V | 0.4130 to 0.4213 V |
| sleep_mismatch, cells lost in three samples | 0, 1 and 2 | 0, 0 and 0 (least held split 0.394 V) |
| Tile hold at 0.339 V, fs 70 C, samples that lose a value | 15 of 30 | 11 of 30, at most 8 of 24 values |

The fixed figures come from `signoff sim signoff/botkeep.toml sleep_mismatch --corner fs --at temp=70 --at vdd=0.6 --samples 3` and `tile_hold --corner tt,ss,ff,sf,fs --at vcell=0.339 --samples 30` on the extracted array and tile of the fix. The tile hold at 0.339 V still holds every value at each corner's own temperature and at 70 C, except fs at 70 C, which stays pending. The CI figures are in the README.
