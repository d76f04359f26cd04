# Crossings

The five sign-off corners pair slow transistors with a cold, low rail and fast ones with a hot, high rail. The specification's ranges (0.6 to 0.75 V, 0 to 70 C) also allow the crossings, where a slow corner meets the high rail or heat and a fast corner meets the low rail or cold, and the passives can sit at the other end from the transistors. We run each block's shortest bench once at these crossings, outside CI, and hold each figure to the specification's row.

## Setup

crossings/botkeep_crossings.toml defines the crossings, the same cells and benches as the sign-off configuration, and rows with the specification's limits at these corners alone. It sits outside signoff/, because CI runs every configuration there. `make crossings` runs `signoff sim` on it once for each corner with `-j 2`, keeps its runs under build/crossings/, and writes signoff's own table of each corner to build/crossings/table.md. signoff sim exits non-zero when a row is missed, and the target then fails after writing the whole table.

| Corner | Process | Supply | Temperature | Resistors and capacitors | Benches |
|---|---|---|---|---|---|
| ss_cold_high | ss | 0.75 V | 0 C | high | qcrit, read, write, standby |
| ss_hot_low | ss | 0.6 V | 70 C | high | qcrit, read, write, standby |
| ff_hot_low | ff | 0.6 V | 70 C | low | qcrit, read, write, standby |
| ff_cold_high | ff | 0.75 V | 0 C | low | qcrit, read, write, standby |
| ss_low_passives | ss | 0.6 V | 0 C | low | qcrit, write |
| ff_high_passives | ff | 0.75 V | 70 C | high | qcrit, write |

- qcrit runs on the tile at 0.6 V at every corner, as its row says, so only process, temperature and passives change for it.
- read, write and standby are the whole-macro benches. Together they cover the control, decoder, column, sense and cell on the access paths, and the leakage of every block.
- The passive crossings take the ss and ff sign-off corners with their resistors and capacitors flipped, so the MIM is 19% small at ss and 22% large at ff.

## Results

`make crossings` on commit 025717c, before the sleep pin, with the tile's layout entry added to the crossings configuration so that qcrit runs on the extracted tile (extracted tile for qcrit, schematic macro for the rest). The ss_cold_high and ss_hot_low runs took the read and write decks at a 10 ns maximum step and the others at 5 ns, because the decks changed during the run (doc/notes/time-step.md). signoff judged each of the 38 cases, and every one met its row. The crossings have not been rerun since the control block gained the sleep pin, whose standby is now measured in sleep with the three clock cases.

| Corner | qcrit | read_access | write_time | standby_leakage | Bit errors | Status |
|---|---|---|---|---|---|---|
| Limit | at least 2.0 fC | at most 200 ns | at most 200 ns | at most 500 pA a bit | 0 | |
| ss_cold_high | 18.81 fC | 34.7 ns | 18.1 ns | 6.7 pA | 0 in read, write and standby | 8 of 8 met |
| ss_hot_low | 19.34 fC | 47.1 ns | 39.0 ns | 16.7 pA | 0 in read, write and standby | 8 of 8 met |
| ff_hot_low | 17.55 fC | 18.1 ns | 16.9 ns | 372.3 pA | 0 in read, write and standby | 8 of 8 met |
| ff_cold_high | 16.72 fC | 12.7 ns | 6.6 ns | 12.4 pA | 0 in read, write and standby | 8 of 8 met |
| ss_low_passives | 15.61 fC | | 99.6 ns | | 0 in write | 3 of 3 met |
| ff_high_passives | 20.63 fC | | 6.1 ns | | 0 in write | 3 of 3 met |

The bit errors are the rows on read.bit_errors, write.bit_errors, and the standby bench's read_errors and output_errors.

An earlier run on commit 7014d80, with the first build's control and sense blocks and qcrit on the tile schematic, also met every row (qcrit 12.03 to 17.03 fC, read 13.2 to 60.1 ns, write 7.5 to 145.0 ns, standby 6.9 to 348.0 pA a bit).

## Misses

None. No block stopped working and no row was missed at a crossing.

## Other figures of the same runs

- The write restored its new high node to 0.9 vdd within 415 ns at ss_low_passives and within 124 ns at every other crossing, before the next edge.
- At ss_hot_low the second read of a word of zeros raised every q above half of vdd shortly after its edge, and the read bench printed second_read_crossings = 16. q was low again when sampled, so no row is missed. This is the glitch of finding 6 of the design review, which the other crossings keep below 0.17 V. A user who samples q before its access time would see a 1 at this corner.
- The standby bench's least |q - qb| at the start of its window was within 0.1 mV of vdd at all four supply crossings, and vact was below 2 mV at the end of standby.
