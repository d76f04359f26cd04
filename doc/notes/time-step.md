# Timing figures at a five times finer step

Every deck takes a parameter max_step_divisor (1 by default), and `signoff sim ... --at max_step_divisor=N` divides its maximum step by N. We reran the timing figures with the step divided by five and kept the step at which each moved by less than 1%. Every run below is `signoff sim signoff/botkeep.toml BENCH --corner C --samples 0 --at max_step_divisor=...` on the schematic macro with the extracted array loads.

## Read, write and power benches

With the 10 ns maximum step of the first build, the read at fs moved by 2.2%, so these three decks now take 5 ns.

| Figure | Corner | 10 ns | 5 ns | 2 ns | 1 ns | 5 ns against 1 ns |
|---|---|---|---|---|---|---|
| read t_access_ns | ss | 134.468 | 134.646 | 134.696 | 134.909 | 0.2% |
| read t_access_ns | fs | 86.688 | 88.102 | 88.557 | 88.661 | 0.6% |
| write t_write_ns | ss | 105.12 | 104.192 | 104.064 | 104.247 | 0.1% |
| write t_write_ns | fs | 118.093 | 118.317 | 118.566 | 118.486 | 0.1% |
| power power_uw | tt | | 0.81268 | | 0.808282 | 0.5% |

The runs at ss with a 2 ns step ended with "Timestep too small" at the very last time point, after every measure had been taken. signoff voids such a run, so the 2 ns figures at ss are read from the run logs. The runs at 5 ns and 1 ns ended cleanly.

## Slice benches

The slice decks keep their 10 ns step. The step divided by five moved each figure by less than 1%. These runs are on the decks with the sleep pin and the first edge at 1.6 us, commit 5d04314 (`signoff sim signoff/botkeep.toml slice_read slice_write --corner ss,fs --samples 0 --at max_step_divisor=1,5 -j 2`).

| Figure | Corner | 10 ns | 2 ns | Change |
|---|---|---|---|---|
| slice_read t_access_ns | ss | 141.502 | 141.382 | 0.08% |
| slice_read t_access_ns | fs | 90.153 | 89.94 | 0.24% |
| slice_write t_write_ns | ss | 105.68 | 104.841 | 0.79% |
| slice_write t_write_ns | fs | 117.488 | 118.213 | 0.62% |

## Not rerun
The pattern, march, retention and standby benches take 50 ns steps through their long standbys. Their gating figures are bit counts and leakage, not times, and were not rerun at a finer step. The access times that the pattern bench prints gate nothing.

## Wake bench

The wake bench runs at the long 50 ns maximum step, because its row figures are bit counts and the wake-up time, which the bench's own edges set. At ss, sample 0, with the step divided by five (`signoff sim signoff/botkeep.toml wake --corner ss --samples 0 --at max_step_divisor=1,5`, schematic, commit 11390a5 with the docs after it):

| Figure | 50 ns | 10 ns | Change |
|---|---|---|---|
| t_wake_ns (row) | 1975.57 | 1975.57 | 0% |
| t_vact_ready_ns | 1048.59 | 1039.08 | 0.9% |
| t_write_ns, first access after the wake-up | 104.98 | 104.03 | 0.9% |
| t_access_ns, first read after the wake-up | 127.57 | 129.65 | 1.6% |

The first read's access time moves by more than 1% at the long step. No row holds it, and the read bench's own figure at its 5 ns step is the one the datasheet states. The pattern, hold_one, retention and standby benches were not rerun at a finer step; their figures are bit counts and leakage.

## Sleep and long high phases on the extracted array

With the array extracted, the sleep benches cost about two thirds more CPU time, so we lengthened the steps of the benches whose figures are bit counts, rail levels and droop. sleep_hold and retention now take 1 us steps through their 400 us of sleep, and hold_one 200 ns through its 200 us high phase. We compared each at ff, 0.6 V, against the CI run of 9010a7a at the former steps (`signoff sim signoff/botkeep.toml sleep_hold --corner ff --at vdd=0.6 --at max_step_divisor=0.2`, and hold_one with `max_step_divisor=0.25`, extracted array).

| Figure | Former step | Longer step | CPU of the run |
|---|---|---|---|
| sleep_hold vcell in sleep, first and last | 0.362743, 0.362562 V at 200 ns | 0.362742, 0.362562 V at 1 us | 224.3 s, then 163.8 s |
| sleep_hold bit_errors | 0 | 0 | |
| hold_one rbl_droop_mv | 0.3061 at 50 ns | 0.3032 at 200 ns | 177.5 s, then 76.8 s |
| hold_one rbl_droop_last20_mv | 0.0011 | 0.0004 | |
| hold_one bit_errors | 0 | 0 | |

The retention bench takes the same step as sleep_hold and was not rerun apart.
