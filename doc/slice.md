# One-column slice

Read and write time are set by the weakest of the 256 cells. A few fixed-seed samples of the whole macro do not size it, because a device added anywhere redraws the mismatch of every later device. The slice is the macro with its array cut down to one full column and one full row, so 30 samples of it are cheap, and their mean plus 3 sigma stands for the weakest cell however the netlist is ordered.

## Netlist

- spice/botkeep_slice.sp is typed out by scripts/generate_slice.py (`make slice`) from spice/botkeep.sp and spice/botkeep_array.sp. The subcircuit botkeep_slice has the macro's ports and its own instances of botkeep_ctrl, botkeep_decoder, 16 botkeep_column and 16 botkeep_sense, so every clock and wordline driver sees its real load and the slice follows every change inside those blocks.
- Its array keeps the 16 cells of column 5 and the 15 other cells of row 7 (31 cells). The wordlines of row 7 carry their 16 cells. Every other column has its one cell of row 7.
- The array netlist carries no wiring, since the macro's benches take the extracted array. The slice's array gives each of the 80 lines the whole wire capacitance of that line in the extracted array, coupling included, lumped to vss, so each bitline carries the wire of a full column and each wordline that of a full row (32.26 fF on wwl, 25.17 fF on rwl, 20.5 to 22.2 fF on bl, 20.1 to 21.5 fF on blb and 18.06 fF on rbl). scripts/generate_slice.py holds them as `python3 -m botkeep.wire_loads build/extracted/botkeep_array.spice --rows 16 --columns 16 --nodes "" --lines` printed them, after `signoff extract signoff/botkeep.toml botkeep_array`; they are about 10% above the 16 cells' share of the extracted tile that the array netlist carried before.
- The slice's cells are schematic cells, so their storage nodes lack the wiring of the drawn cell (0.41 to 0.46 fF of straps and risers on each node in the array, and the coupling of q to qb beside the MIM).
- The ring of 68 dummy cells is left out. It holds no line of the slice, and on vcell it would add the leakage and capacitance of 68 cells to a rail that carries 31.
- benches/slice_cells.sp, typed out by the same script, gives every slice cell and every q a written state by .ic. Row 7 holds 0 in every column, so all 16 read buffers discharge their rbl together, as in the macro read bench's word of zeros. The rest of column 5 holds 1.
- tests/test_slice_benches.py fails when the committed slice differs from one typed out of the current macro and array. After `make netlists` or a change to the macro, run `make slice`.

## Benches

Both are plain decks with the whole-macro timing: 1 MHz, 500 ns high phase, inputs changed 60 ns after each rising edge through bench_driver on the bench supply, 10 ns edges, each q loaded with bench_load, and a 10 ns maximum step. sleep is held low through its own bench_driver from the start, so vact charges through the header at once. The transient takes uic and skips the operating point, as the macro benches do, so the periphery settles from 0 V while the cells start at their written states. vact comes within 1% of vdd 1.00 to 1.03 us after the start at ss (samples 0 to 3) and 0.32 us after it at fs, so the first edge comes at 1.6 us and each run stops at 4.2 us. Moving the first edge from 3.2 to 1.6 us moved no figure of sample 0 at ss or fs by more than 0.01% (t_access_ns 141.516 at ss and 90.147 at fs both times, t_write_ns 105.673 and 105.677 at ss).

| Bench | Cycles at 1.6, 2.6 and 3.6 us | Prints |
|---|---|---|
| slice_read | read row 7, read row 8, read row 7 | t_access_ns, bit_errors, least_cell_split_v |
| slice_write | write row 7 with ones, write it with zeros, read it | t_write_ns, t_restore_ns, bit_errors, least_cell_split_v |

- t_access_ns is the clock edge to q5 crossing half of vdd, the larger of reads 2 (q5 rises) and 3 (q5 falls). Cell 7_5 changes only by a write, so the non-discharging read is of cell 8_5 in the same column, on a wordline that carries that one cell.
- t_write_ns is the clock edge to q and qb of cell 7_5 crossing, and t_restore_ns the clock edge to its new high node at 0.9 vdd, the larger of the two writes.
- bit_errors counts every q that is wrong 480 ns after each read edge. Row 8 has no cell outside column 5, so its other bits read 1.
- least_cell_split_v is the least |q - qb| of the 31 cells at 1.55 us, before the first edge.
- Each run keeps only the vectors that its measures read (v(vdd), v(clk), every q and the storage nodes of the 31 cells), and ends with the line `shell python3 $ROOT/botkeep/run_cost.py probe`, which prints the run's CPU time and peak memory for CI's table (doc/notes/ci-budget.md).

## Rows

| Row | Figure | Corners | Samples | Limit |
|---|---|---|---|---|
| slice_read_access | slice_read.t_access_ns, mean plus 3 sigma | ss, fs | 30 | 200 ns |
| slice_read_function | slice_read.bit_errors, every sample | ss, fs | 30 | 0 |
| slice_write_time | slice_write.t_write_ns, mean plus 3 sigma | ss, fs | 30 | 200 ns |
| slice_write_function | slice_write.bit_errors, every sample | ss, fs | 30 | 0 |

signoff's statistic "3sigma" holds mean plus 3 times the sample standard deviation (n - 1) to a max row, and prints mean minus 3 sigma as the least value. We read this from a short run of the slice write bench with 3 samples at ss, in a throwaway configuration under build/ with that one row: its three figures (154.584, 155.566 and 142.766 ns) give 172.343 ns, which is what signoff judged.

## Results

Schematic, commit 01425a2. Each corner is one run of `signoff sim signoff/botkeep.toml BENCH --corner CORNER --samples 30 -j 2`. Mean plus 3 sigma is signoff's figure, and the mean, sigma and worst sample come from the 30 printed figures.

| Figure | Corner | Mean | Sigma | Mean + 3 sigma | Worst sample | Limit | Status |
|---|---|---|---|---|---|---|---|
| t_access_ns | ss | 183.9 | 16.2 | 232.4 | 232.8 (8) | 200 | missed |
| t_access_ns | fs | 109.6 | 7.6 | 132.3 | 126.1 (13) | 200 | met |
| t_write_ns | ss | 154.3 | 7.9 | 178.1 | 168.9 (10) | 200 | met |
| t_write_ns | fs | 166.0 | 21.4 | 230.2 | 212.7 (30) | 200 | missed |
| t_restore_ns | ss | 589.6 | 47.7 | 732.7 | 672.1 (4) | no row | printed |
| t_restore_ns | fs | 207.4 | 23.9 | 279.1 | 261.5 (30) | no row | printed |

Every sample restored its new high node before the next edge, 1000 ns after the write. All 120 runs read back with no bit error, and least_cell_split_v was at least 0.5999 V in every run. The two misses stand in signoff/pending and are described in the note "Slice read at ss and write at fs over 200 ns under mismatch".

## Checks of the bench

After the sleep pin and the 1.6 us lead-in (schematic, commit 5d04314, `signoff sim signoff/botkeep.toml slice_read slice_write --corner ss,fs --samples 0 --at max_step_divisor=1,5 -j 2`), each timing figure moved by less than 1% with the maximum step divided by five:

| Figure | Corner | 10 ns | 2 ns | Change |
|---|---|---|---|---|
| slice_read t_access_ns | ss | 141.502 | 141.382 | 0.08% |
| slice_read t_access_ns | fs | 90.153 | 89.94 | 0.24% |
| slice_write t_write_ns | ss | 105.68 | 104.841 | 0.79% |
| slice_write t_write_ns | fs | 117.488 | 118.213 | 0.62% |
| slice_write t_restore_ns | ss | 507.297 | 508.129 | 0.16% |
| slice_write t_restore_ns | fs | 153.698 | 152.77 | 0.60% |

Earlier checks, before the sleep pin:

- Nominal at ss (`signoff sim signoff/botkeep.toml slice_read slice_write --corner ss --samples 0 -j 2`): t_access_ns 184.8, t_write_ns 150.7, t_restore_ns 562.1. The same decks rerun in ngspice with a 2 ns maximum step gave 185.6, 150.4 and 562.6 (0.5%, 0.2% and 0.1% apart).
- The whole-macro read bench at ss on the same circuit (`signoff sim signoff/botkeep.toml read --corner ss --samples 0`) times q5 at 172.3 ns for its read of a word of zeros. Both reach rwl at 43.5 ns, but in the slice rbl5 reaches 0.3 V 6 ns later and q5 falls 6.6 ns after that. The other 15 columns carry one cell each on rbl, so they discharge about 28 ns sooner, and their sense and output stages draw from vact while column 5 is still discharging. With those 15 cells holding 1 the slice read gave 149 ns. The slice read figure is therefore about 12 ns above the macro's at ss.
- The write figure agrees with the macro write bench at ss (150.7 against 150 ns).

## CPU time

| Run | CPU | Wall |
|---|---|---|
| slice_read, ss, nominal, one core | 20.5 to 26.1 s | 21 to 26 s |
| slice_write, ss, nominal, one core | 22.5 s | 23 s |
| slice_read, ss, two samples, one core | 89.2 s | 90 s |
| slice_read, ss, 30 samples, -j 2 | 1337 s | 699 s |
| slice_write, ss, 30 samples, -j 2 | 1209 s | 626 s |
| slice_read, fs, 30 samples, -j 2 | 577 s | 298 s |
| slice_write, fs, 30 samples, -j 2 | 548 s | 284 s |

CPU time is the user time of signoff sim and its ngspice runs, on a machine shared with other work. These rows predate the sleep pin and the shorter lead-in. A mismatch sample at ss takes about 45 s, against 21 to 26 s for the nominal run, and a sample at fs about 19 s. The four rows add 120 slice runs, about 61 core-minutes, to a whole sign-off.

The 1.6 us lead-in cuts a nominal run at ss by about an eighth. Reruns of the run folders' decks in ngspice, one after another on the same loaded machine, with the deck from before the cut and after it:

| Bench at ss, sample 0 | Lead-in | Accepted time points | Newton iterations | CPU |
|---|---|---|---|---|
| slice_read | 3.2 us | 696 | 2718 | 26.5 s |
| slice_read | 1.6 us | 536 | 2385 | 20.5 s |
| slice_write | 3.2 us | 694 | 2551 | 22.6 s |
| slice_write | 1.6 us | 534 | 2232 | 19.2 s |

The quiet lead-in takes few iterations a step, so the iteration count falls by 12% where the window falls by 28%. About 5 s of every run goes to reading and expanding the kit's models before the transient starts. CPU time moves by 20% or more between runs of one deck with the load on the machine, so the iteration count is the steadier measure. Peak memory is 601 MB a run, and saving only the measured vectors took it from 617 to 592 MB (ss, sample 0, before the sleep pin): the kit's models expanded for each device hold nearly all of it.
