# The macro's benches on the extracted array

## What we did
- The macro's configuration lists botkeep_array with its layout, so every whole-macro bench and the model's control and decoder run take the array that signoff extracts from build/layout/botkeep_array.gds, capacitance only, under spice/botkeep.sp. The decks no longer include the array netlist, which now carries the ring of 68 dummy cells and no wiring.
- Every bench starts the dummy cells holding one: q on vdd and qb at 0 V under uic, or qb alone held for the operating point in the benches that start from the settled sleep.
- The extraction keeps the array's own nets by name (q_R_C, qb_R_C, dummy_q_R_C, dummy_qb_R_C, vcell), so the benches read them as before.
- The model's control and decoder run drives the array itself. Its column run keeps its 16 cells and takes the wire of the array's most loaded bl, blb and rbl from the same netlist (22.23, 21.51 and 18.06 fF). A schematic array has no wiring, and the column then has none, as the macro it is compared with.
- The slice's 80 lines and the keeper bench's rbl take the extracted array's line loads (One-column slice, section Netlist).

## The model's column run on the whole array
We first gave the column run the whole array, with every column block and sense block. At ss the model's error was 2.76% (138.16 against 142.09 ns) after 386 s of CPU for the model bench. At tt the column run had not reached 1 us of its 3.9 us after 10 minutes of CPU, and we stopped it. With the lumped bitline wire the model bench took 154 s at tt and 134 s at ss, with the errors below.

## Results
Each figure is one `signoff sim signoff/botkeep.toml BENCH --corner CORNER -j 1` on branch macro, with `--schematic` for the schematic array (its dummy ring, no wiring) and without it for the extracted array. The benches' decks are those of f687aab in every run. The model's runs are on fa44d88, the keeper's extracted run on 9b7c6eb, whose rbl takes the array's 18.06 fF where its schematic run had 15.89 fF.

| Row | Figure | Corner | Schematic array | Extracted array | Limit |
|---|---|---|---|---|---|
| read_access | read.t_access_ns | ss | 113.80 | 142.02 | at most 200 |
| read_access_mismatch | read.t_access_ns, 3 samples | ss | 139.18, 134.68, 131.62 | 176.99, 168.74, 158.15 | at most 180 |
| read_function_mismatch | read.bit_errors, 3 samples | ss | 0 | 0 | 0 |
| write_time | write.t_write_ns | ss | 91.88 | 113.19 | at most 200 |
| write_time_mismatch | write.t_write_ns, 3 samples | ss | 102.92, 100.56, 101.34 | 129.07, 119.22, 128.04 | at most 180 |
| standby_leakage, standby_goal | standby.leak_pa_per_bit | ff | 206.06 | 206.03 | at most 500, 250 |
| active_power | power.power_uw | tt | 0.740 | 0.871 | at most 1 |
| function | pattern.bit_errors | ss, ff | 0, 0 | 0, 0 | 0 |
| function_typical | march.bit_errors | tt | 0 of 512 | 0 of 512 | 0 |
| wake_function | wake.bit_errors | ss | 0 | 0 | 0 |
| wake_time | wake.t_vact_ready_ns | ss | 1053.6 | 1054.5 | at most 2000 |
| wake_half_time_ss | wake_half.bit_errors | ss | 0 | 0 | 0 |
| read_hold_one_sf | hold_one.bit_errors | sf, 0.6 V | 0 | 0 | 0 |
| retention_stretch | retention.bit_errors | ss, 70 C, 0.5 V | 0 | 0 | 0 (stretch) |
| sleep_hold_function | sleep_hold.bit_errors | ff, 0.6 V | 0 | 0 | 0 |
| model_agreement | model.read_error_pct | tt | 1.20 | 2.53 | at most 15 |
| model_agreement | model.read_error_pct | ss | 1.07 (column on the schematic array) | 2.79 | at most 15 |
| slice_read_access | slice_read.t_access_ns, mean plus 3 sigma of 30 | ss | 186.8 (tile's loads, CI run of 7cb6674) | 193.45 (extracted array's loads, 2a460a8) | at most 200 |
| slice_write_time | slice_write.t_write_ns, mean plus 3 sigma of 30 | fs | 157.9 (tile's loads, CI run of 7cb6674) | 158.97 (extracted array's loads, 2a460a8) | at most 200 |

The slice's 30 samples at ss for read and at fs for write read back every bit. Its other two corners were not run. The 30 read runs took 292 s of CPU and the 30 write runs 246 s.

The planted fault read_stack_standard_threshold, rebuilt into the layout of the array by `make layout` in its copy, read 458.6 ns at ss on the extracted array and fails read_access (`signoff run signoff/botkeep.toml --only faults -j 3` on 03e0d3b; we stopped the run once the faults' own runs were done, while its clean copy ran every row again).

Other figures of the same runs, schematic array then extracted array:
- read at ss: second_read_crossings 0 and 16. Every q rises past half of vdd in the second read of a word of zeros, as the crossings and the datasheet already note at ss and 0.6 V, and falls back before it is sampled. The samples print 15.
- write at ss: t_restore_ns 540.7 and 648.3; in the samples 1005.7, 632.3 and 649.8 against 855.0, 917.3 and 832.9.
- pattern: t_access_ns 114.54 and 142.74 at ss, 9.25 and 9.30 at ff.
- wake_half at ss: the first write 237.1 and 246.6 ns.
- hold_one at sf, 0.6 V: rbl droop 9.50 and 4.81 mV, 0.233 and 0.009 mV over the last 20 us.
- sleep_hold at ff, 0.6 V: vcell settles at 0.3628 and 0.3627 V.
- standby at ff: the array's eight groups 24.22 nA in both; the rest of the periphery, with the 68 dummies, 7.33 nA.
- model at tt: transistors 22.69 and 24.23 ns, model 22.42 and 23.62 ns.
- keeper at sf: read of a zero 8.11 and 8.66 ns, keeper's peak share 0.053 and 0.052%, settled rbl droop 5.55 mV in both.

## CPU time and memory
Each figure is the run's own record (`run_cost: cpu_s ... peak_kb ...`), on a machine shared with other work, so a run moves by 20% or more with the load (ci-budget note). The read bench at ss on 706ea50, before the ring and with the estimated wire loads, took 61.4 s and 1542 MB (`signoff sim` on a throwaway configuration under build/ with that commit's deck and array).

| Bench | Corner | Runs in CI | Schematic array (s) | Extracted array (s) | Ratio |
|---|---|---|---|---|---|
| read (nominal and 3 samples) | ss | 8 | 76.9, 90.2, 78.3, 85.4, 91.3 | 140.6, 118.0, 128.1, 120.6, 126.0 | 1.50 |
| write (nominal and 3 samples) | ss | 7 | 58.9, 63.7, 69.9, 66.0, 68.5 | 110.5, 89.5, 91.7, 101.3, 99.4 | 1.51 |
| standby | ff | 1 | 111.0 | 120.2 | 1.08 |
| power | tt | 1 | 131.4 | 201.8 | 1.54 |
| march | tt | 1 | 309.5 | 550.6 | 1.78 |
| pattern | ss, ff | 5 | 258.4, 221.2 | 420.9, 365.2 | 1.64 |
| retention | ss | 5 | 229.6 | 256.6 | 1.12 |
| sleep_hold | ff, 0.6 V | 12 | 213.4 | 252.7 | 1.18 |
| hold_one | sf, 0.6 V | 5 | 163.6 | 236.9 | 1.45 |
| wake | ss | 5 | 66.9 | 79.3 | 1.19 |
| wake_half | ss | 1 | 44.3 | 55.5 | 1.25 |
| model (all its runs) | tt | 5 | 100.5 | 154.1 | 1.53 |

- Peak memory is 1.80 to 1.98 GB a run on either array, against 1.54 GB before the ring: its 544 transistors hold about 270 MB, and the 13,877 capacitors of the extraction about 10 MB.
- The extracted array adds 13,877 capacitors, 10,715 of them between two signal nets. Runs that switch the array grow most (march 1.78, power 1.54, read and write 1.5); runs that sleep barely move (standby 1.08, retention 1.12, sleep_hold 1.18).

## What the extra time is
Throwaway copies of the extraction, each run as the array of the read bench at ss (`--schematic` on a configuration under build/ that names the copy):

| Copy of the extraction | Capacitors | read t_access_ns | CPU (s) |
|---|---|---|---|
| as extracted | 13,877 | 142.02 | 140.6, 118.0 |
| every coupling to vss at both ends | 26,699 | 140.45 | 124.2 |
| couplings under 0.1 fF to vss at both ends | 22,882 | 140.97 | 116.5 |
| one capacitor to vss for each net, its whole load | 1,055 | 140.45 | 81.5 |
| one for each net, less the 2,358 couplings of 0.1 fF or more between signal nets | 3,413 | 140.72 | 84.1 |
| schematic array, no wiring | 0 | 113.80 | 76.9 |

The write bench at ss on the copy with one capacitor a net gave 112.43 ns (113.19 as extracted) in 61.0 s. The time follows the number of capacitors, not the load they carry: one capacitor a net keeps all the wiring and runs as fast as the schematic, and reads 1.1% faster than the extraction because it loses the coupling.

## The reduced extraction
We adopted a reduction of the extraction for the macro's benches. `make extraction` runs `signoff extract signoff/botkeep_array.toml botkeep_array` and `python3 -m botkeep.reduce_extraction`, which grounds every coupling under 0.1 fF at both of its nets, counts a capacitor to vdd or vss as a load on its other net, and merges capacitors between the same two nets. Every net keeps its whole load, and only the small couplings lose their Miller effect. The macro's configuration names the result with `extracted`, and signoff matches it to the schematic.

| Netlist of the array | Capacitors | read t_access_ns at ss | CPU of the run (s) |
|---|---|---|---|
| Magic's extraction | 13,877 | 142.02 | 116.5 |
| reduced, couplings under 0.1 fF grounded | 4,141 | 140.97 | 91.8 |

Both runs are the read bench's deck at ss from the same folder, run side by side with ngspice on one core each. The reduced netlist holds 6,103.8 fF on the array's signal nets, as the extraction does. `make array-cost` then ran the read bench at ss with its three mismatch samples on the schematic array (314.2 s of CPU in all) and on the reduced extraction (375.1 s), 19.4% more, with the largest run at 1767 and 1768 MB. The samples read 175.34, 167.18 and 157.29 ns, against 176.99, 168.74 and 158.15 ns on Magic's extraction.

The array's own configuration keeps Magic's extraction for its DRC, LVS, extraction and its read-bitline rows.
