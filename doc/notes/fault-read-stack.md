# Planted fault: the read stack without lvt

The cell's read buffer is two nfet_01v8_lvt of 1.26 x 0.25 um in series from rbl to vss, xread_access gated by rwl and xread_data by qb. The planted fault (tests/faults/read_stack_standard_threshold.patch) draws both as nfet_01v8 at the same size, in the cell's schematic and in the layout script alike. Dropping the flavour suffix from a device name is a slip that a designer can make in either file. In the layout only the generator's device type changes, and the tile stays DRC clean and matches LVS. With the schematic changed alone, LVS of the tile fails, so the layout carries the slip too.

## Which row catches it

read_access holds the read bench to 200 ns at ss, 0.6 V and 0 C. The fault entry in signoff/botkeep.toml rebuilds the layout with `make layout` and must fail that row. The read bench runs on the schematic macro, whose cells come from the patched netlist.

The bench measures each q crossing 50% inside a 500 ns high phase. A q that never crosses leaves a failed measure under t_access_ns, which voids the run, and a void run is no catch. The fault must therefore give a read that is slow but still completes.

## Figures

Read bench at ss, 0.6 V, 0 C, schematic, with the maximum step of the committed bench (5 ns).

| Read stack | t_access_ns | Outcome |
|---|---|---|
| nfet_01v8_lvt 1.26 x 0.25 um, as designed | 134.6 | met |
| nfet_01v8 1.26 x 0.25 um, the planted fault | 430.3 | missed with a figure, 0 bit errors |

We also tried the slips below, in the schematic alone. None of them gives a figure above 200 ns.

| Slip | t_access_ns | Outcome |
|---|---|---|
| read stack nfet_01v8 0.42 x 0.15 um | none | q never crosses, 48 bit errors, run void |
| read stack nfet_01v8_lvt 0.42 x 0.25 um | 163.5 | met |
| read stack nfet_01v8_lvt 0.42 x 0.15 um | none | q never crosses, 48 bit errors, run void |
| sense inverter skew reversed (PMOS 0.84 um, NMOS 1.68 um) | 143.2 | met |

The planted fault reads correctly and leaves 70 ns of the high phase after its slowest q crossing, so the row is failed on a figure.

## Runs

All on copies of commit d4ab1b6.

- `signoff sim signoff/botkeep.toml read --corner ss --samples 0 -j 1` without the patch (134.6 ns).
- `signoff sim signoff/botkeep.toml read --corner ss --at vdd=0.6 --samples 0 -j 1` with the patch and with each slip above in the schematic alone.
- `signoff run signoff/botkeep_tile.toml --only lvs,drc` on the patched copy after `make layout`, which passed both, and `--only lvs` with the schematic changed alone, which failed.
- `signoff run signoff/botkeep.toml --only faults -j 2`. It planted the patch, ran read_access alone at ss and found it failed at 430.3 ns. It then started the whole specification on a clean copy, at one process, and we stopped it during the qcrit samples, so that run gave no verdict.

## The model under the fault

The model takes its read timing from block runs on the same netlists, so its access time moves with the fault. `signoff sim signoff/botkeep.toml model --corner ss,tt --samples 0 -j 2` on a copy of commit 1a069f6 with the patch applied and the tile redrawn gave these figures (schematic blocks, model in Icarus):

| Corner | Model, as designed | Model, with the fault | Transistors, as designed | Transistors, with the fault | Model error with the fault |
|---|---|---|---|---|---|
| ss | 136.51 ns | 443.84 ns | 134.70 ns | 430.43 ns | 3.12% |
| tt | 22.92 ns | 53.48 ns | 23.87 ns | 54.01 ns | 0.99% |

The as-designed figures come from the same command on the unpatched tree. The model's rbl time at ss went from 47.4 ns to 217.5 ns. The fault moves the model's access time, and the model still tracks the transistors, so model_agreement does not catch it. read_access does.
