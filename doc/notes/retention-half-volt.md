# Data lost at fs 70 C with the supply held at 0.5 V in sleep

## What we saw
The retention bench holds the macro asleep with its supply at 0.5 V, starting from the settled sleep at that supply. At fs and 70 C the cells' rail settles at 0.304 V, and after 400 us asleep the read-back after the wake-up found 128 of 256 bits wrong: every cell at its balance point (least split 0.1 uV). The other corners held their data at 70 C and 0.5 V. The specification's stretch row (data held at 0.5 V and 70 C) fails at fs.

| Corner, 70 C, supply 0.5 V | vcell settled (V) | Bits wrong |
|---|---|---|
| tt | 0.368 | 0 of 256 |
| ss | 0.369 | 0 of 256 |
| ff | 0.297 | 0 of 256 |
| sf | 0.324 | 0 of 256 |
| fs | 0.304 | 128 of 256 |

Runs: `signoff sim signoff/botkeep.toml retention --corner tt,ss,ff,sf,fs --at temp=70 --at vhold=0.5` on da8fa57, schematic, 400 us asleep.

## Cause
- In sleep the pull-down of the low node has its gate on the high node, which sits at vcell. At fs the pull-down is a slow standard-threshold NMOS, and at 0.30 V of gate it sinks less than the lvt access device leaks into the low node from its bitline at the supply, and the fast pull-up leaks from vcell. The low node rises, the pull-down of the high node turns on, and the latch has no state but its balance point.
- A deeper rail than at 0.6 V follows from the body bias: with the n-wells at 0.5 V the pull-ups leak more for a given vcell, and the follower from vdd, a slow lvt NMOS at fs, does not stop the fall above 0.3 V.
- The tile shows the same threshold: at fs 70 C with its n-wells and bitlines at 0.5 V, it lost all 60 values with vcell at 0.30 V and held them at 0.339 V (`signoff sim signoff/botkeep.toml tile_hold --corner fs --at temp=70 --at vdd=0.5 --at vcell=0.25,0.3,0.339,0.39 --samples 0`, extracted tile).

## The bench hid it at first
The sleep benches start from the operating point in sleep with each cell's low node held at 0 V, and the low node only then climbs to its own level. In the bench's first form the hold lasted 10 us, and at fs 70 C 0.5 V the least split fell from 0.282 to 0.248 V in that time while every bit still read back right. The same start run for 400 us asleep showed both nodes of every cell meeting at 0.279 V by 200 us. The sleep and retention benches now hold for 400 us. A .nodeset in place of the held low nodes is no cure: at tt 70 C and 0.6 V it found every cell at its balance point with vcell at 0.285 V, while the held start settles at 0.464 V and reads back every bit after 400 us.

## Under mismatch at 0.6 V
The same cells hold at fs 70 C and 0.6 V, where vcell settles at 0.3904 V (sleep_hold, 0 of 256 wrong after 400 us), but with no margin under mismatch. On the extracted tile at fs 70 C and vdd 0.6 V, 30 samples each (`signoff sim signoff/botkeep.toml tile_hold --corner fs --at temp=70 --at vcell=... --samples 30` on da8fa57):

| vcell | Samples that lose a value | Most values lost in one sample |
|---|---|---|
| 0.339 V | 15 of 30 | 33 of 60 |
| 0.36 V | 3 of 30 | 14 of 60 |
| 0.39 V | 0 of 30 | 0 |

The row tile_hold_mismatch_fs_hot, which holds the tile 50 mV below the lowest settled rail as tile_hold_mismatch does at the five corners, fails here.

## Fix
Not found. The nominal macro holds its data over the stated supply range at fs 70 C, and the stretch goal at 0.5 V fails. The datasheet states 0.6 V as the least supply for holding data.

We tried a follower four times as wide (1.68 x 1 um a copy, edited in copies of the runs' decks, schematic):

| Follower | vcell, fs 70 C 0.6 V | vcell, fs 70 C 0.5 V | Bits wrong at 0.5 V | Standby at ff, worst clock case |
|---|---|---|---|---|
| 0.42 x 1 um, as built | 0.3904 V | 0.3041 V | 128 of 256 | 199.0 pA a bit |
| 1.68 x 1 um | 0.3916 V | 0.3058 V | 128 of 256 | 201.8 pA a bit |

The cells draw a current from vcell that rises so steeply with it at fs 70 C that four times the follower's current lifts the rail by 1.2 to 1.7 mV. A fix needs the cell's hold at fs 70 C (its standard-threshold pull-down against the lvt access device's leakage), or a floor for vcell that does not cost standby at ff; neither has been tried.

## With the ring off the rail and 0.9 um headers
The dummies no longer draw on vcell and the headers leak 22% more in sleep (note "Cells lost in sleep at fs 70 C under mismatch"). In the CI run of b941390 the retention bench held every bit at 0.5 V and 70 C at all five corners, fs included: vcell settled at 0.326 V at fs with a least split of 0.213 V, and at 0.316 to 0.393 V at the other corners. The stretch row is met, and the pending row retention_stretch_fs is gone.
