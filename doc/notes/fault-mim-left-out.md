# Planted fault: the cell's MIM left out

The bit cell couples q and qb through a cap_mim_m3_1 of 2 x 2 um (about 9.2 fF) drawn over its q half. The planted fault (tests/faults/mim_left_out.patch) removes it from the cell's schematic and from the layout script alike:

- the instance xcouple in the bit cell's netlist,
- the capacitor from the kit's generator,
- the via stacks that join its plates to the storage nodes (via1, via2 and the metal2 pads on both halves, and the metal3 pad, metal4 strap and via3 on the qb half).

The dummy ring is placed from the same botkeep_bitcell, in the tile netlist and in the layout, so the patch removes all 30 capacitors of the tile (12 core cells and 18 dummies). The patched tile is DRC clean in Magic and KLayout and matches LVS, and the extraction holds 240 transistors and no capacitor.

## Which row catches it

Without its MIM the cell still holds more than twice the specification's 2.0 fC (design review, rows 11 and 19), so the qcrit row cannot catch the fault. It is aimed at qcrit_guaranteed, our own row for the datasheet's guaranteed critical charge of at least 8.0 fC at 0.6 V, at every corner, on the extracted tile. The fault entry in signoff/botkeep.toml rebuilds the layout with `make layout` and must fail that row.

## Figures

Weakest of the four strike cases at 0.6 V, 500 ps pulse, extracted tile.

| Corner | With the MIM | Case | Without the MIM | Case |
|---|---|---|---|---|
| tt | 17.86 fC | q high | 5.47 fC | q high |
| ss | 18.81 fC | q high | 4.78 fC | q high |
| ff | 17.55 fC | q high | 7.10 fC | q high |
| sf | 16.39 fC | q high | 5.11 fC | q high |
| fs | 19.70 fC | q high | 6.12 fC | q low |

Every corner misses the 8.0 fC row without the MIM. The closest is ff, 0.9 fC under the limit. With the MIM the row holds with 8.4 fC to spare at sf.

## Runs

All on copies of commit d4ab1b6 with the qcrit_guaranteed row added, after `make layout`.

- `signoff sim signoff/botkeep.toml qcrit --corner tt,ss,ff,sf,fs --samples 0 -j 1` without the patch and with it. The figures above come from these runs, and match CI's figures for commit a30e068 without the patch.
- `signoff run signoff/botkeep_tile.toml --only lvs,drc` on the patched copy, which passed both.
- `signoff run signoff/botkeep.toml --only faults -j 2`. It planted the patch, ran qcrit_guaranteed alone at the five corners and found it failed at all five, with the figures above. It then started the whole specification on a clean copy, at one process, and we stopped it after the nominal qcrit runs, so that run gave no verdict.
