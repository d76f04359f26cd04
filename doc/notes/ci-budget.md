# CPU time and memory of CI

The plan's budget column once summed to CI's whole limit, and the slice's share was counted as wall time at two jobs (33 core-minutes) where its own runs took 61 core-minutes of CPU. The sign-off had no figure of its own cost, so the overrun showed only as a long CI. We now take CPU time and peak memory from every run, and CI prints them. It fails on a run over 1 GB, unless the pending list holds run_memory, and on no figure in seconds.

## How the figures are taken

- Every run prints one record, `run_cost: cpu_s 24.250 peak_kb 601000`. A deck prints it with the last line of its .control block, `shell python3 $ROOT/botkeep/run_cost.py probe`, which reads utime and stime of the ngspice process from /proc and its VmHWM. A command bench (qcrit) prints the CPU time and largest peak of itself and every ngspice it ran, from getrusage.
- .ci/run runs each `signoff run`, `make check-generated`, `make layout` and `make test` under `/usr/bin/time -v`. Its user and system time count every descendant, so each configuration's figure holds its planted faults, DRC, LVS, extraction and signoff's own work as well as the runs.
- `python3 -m botkeep.run_cost table` reads every run folder under build/signoff/NAME/ (spec/BENCH/POINT, and faults/FAULT/run/spec/BENCH/POINT for a fault's copy) and the time reports. It prints, for each configuration, each bench's runs, CPU minutes and largest peak, the sum of the runs, the time beside them and the whole configuration, then the total of every configuration and step. It fails when a run lacks its record or has two, when a figure is garbled, when a run passes 1 GB, or when the runs add up to more than their configuration. The total is printed beside the aim of 150 core-minutes and judged by nobody. A row `run_memory` in signoff/pending turns runs over 1 GB into printed open items, and the table fails if that row stands while no run passes 1 GB.

ngspice gives no CPU figure of its own here. As installed, `rusage totalcputime` prints "Total elapsed time" and the "Total analysis time" of `rusage all` is wall time too: a deck pinned to one core beside a busy loop printed 10.1 s against 4.3 s of user time. signoff's report.json keeps wall seconds for each check only. ngspice substitutes every `$` in a control line, so the process number is read by the script rather than on the deck's own line.

## Measured so far

Each row is one `signoff sim ... --samples 0` on the schematic, under `/usr/bin/time -v`, on a machine shared with other work.

| Run | CPU | Peak memory |
|---|---|---|
| slice_read at ss, before the sleep pin, every vector saved | 21.3 s | 617 MB |
| slice_read at ss, before the sleep pin, measured vectors saved | 26.3 s | 592 MB |
| slice_read at ss, sleep pin, 1.6 us lead-in | 20.7 to 24.2 s | 601 MB |
| read (whole macro) at ss | 138.2 s user, 1.7 s system | 1522 MB |
| qcrit at tt, extracted tile, four cases | 55.9 s, of which 52.6 s is the command | 139 MB |

- CPU time of one deck moves by 20% to 50% with the load on the machine (one slice_read deck at ss took 21 s of CPU early in the day and 37 s in a rerun with a load average near 5). Iteration counts are the steady measure when a deck is shortened.
- Memory is held by the kit's models, not by the saved vectors. Each transistor instance carries its own expanded model: an operating point of 1, 100 and 400 identical nfet_01v8 instances at tt peaked at 21, 97 and 330 MB, about 0.78 MB an instance. The whole macro has 3050 transistors and peaks at 1.5 GB with only its measured vectors saved (see also the note "Whole-macro runs hold about 1.5 GB whatever they save"), so its runs stay over 1 GB, and CI's table fails on them unless signoff/pending holds the row run_memory.

## Critical charge at tt

The qcrit command at tt took 52.6 s of CPU (`signoff sim signoff/botkeep.toml qcrit --corner tt --samples 0`), 11.7 to 14.5 s a case. Each case is one ngspice session with 14 trials (two brackets and 12 halvings) and 27 transients in all for q_high (one window for 6 trials, two for 3, three for 5). Timed apart on the same deck (q_high at tt, with our own control block): loading the kit and the tile takes about 1.5 s, a `reset` after `alterparam` 0.24 s, a transient of a 1 us window 0.36 s, and one of a 16 us window 0.67 s. With 14 transients of 1 us, 8 of 4 us and 5 of 16 us, a case spends about 70% of its time in transients, 20% in the 14 resets and 10% in loading the kit. The step counts and the method were not changed.

The search now alters the strike's gain in place instead of `alterparam` and `reset`. Run side by side on the same loaded machine, a qcrit run at tt took 41.7 s of CPU against 63.3 s, and the four cases at tt and in mismatch samples 1 and 2 gave the same charges to the last digit (`signoff sim signoff/botkeep.toml qcrit --corner tt --samples 2`, extracted tile).

## Attempts at the 150 core-minute budget

1. Simulator bypass (`options = "klu bypass=1"` in both configurations), which skips the evaluation of a device whose terminals have not moved. One standby run at ff fell from 170 to 138 s of CPU and one qcrit run at tt from 49 to 42 s, with standby moving by 0.03% and every critical charge unchanged (`signoff sim ... standby qcrit --corner ff` and `qcrit --corner tt`, with and without the option, schematic and extracted tile).
2. Short windows from the sleep pin: the first edge of every macro bench 2 us after the start instead of 4.2, sleeps of 8 us instead of the 40 us standby entry, the standby bench's three clock cases in 35 us instead of 90, the retention bench on the written start with 10 us at the lowered rail instead of 50, a single wake-up in the wake bench, and the slice's first edge at 1.6 us. `bash .ci/run` in a fresh clone of 4e08ed0 then took 200.1 core-minutes (slice 44.4, qcrit in both configurations with its fault 43.3, pattern 31.8, read with its fault 17.5, model 12.6, write 12.3, march 9.3, retention 7.8, wake 6.1, hold_one 5.7, power 3.6, standby 2.8). A deep-retention study ran on two more cores of the same machine, so the load averaged 10 to 17 on 8 cores, and the CPU time of a run grows with the load.
3. Three idle cycles instead of five and a 4 us sleep with the clock running in the pattern bench, and the macro's configuration on six cores beside the tile's two, so no more runs than cores. `bash .ci/run` in a fresh clone of 151a418, with nothing else running, then took 194.1 core-minutes (macro configuration 187.6 with its faults, tile 5.3, tests 1.1): slice 45.1, qcrit 31.9, pattern 29.6, read 15.5, write 12.4, model 11.7, march 8.7, retention 7.7, hold_one 6.2, wake 5.9, power 3.2, standby 2.6. Its cost table failed because the cell leakage deck printed no record, which is mended.
4. The critical-charge search's in-place gain (below). `bash .ci/run` in a fresh clone of 11390a5 then took 171.1 core-minutes (macro configuration 165.6, tile 4.3, tests 1.1) and 30 minutes on 8 cores: pattern 27.5, qcrit 26.4 with 1.6 for its fault and 4.0 in the tile's configuration, slice 37.7, read 15.0 with 1.7 for its fault, model 11.2, write 11.0, march 8.9, retention 6.8, hold_one 5.4, wake 5.2, power 3.3, standby 2.6. A last fresh-clone run on df47529, whose circuits, benches and tools are those of 11390a5, took 158.9 core-minutes and 28 minutes (macro 153.7, tile 4.4, tests 0.8), so the same work varies by about 7% from run to run. The budget is still missed and stands in the pending list. The rest goes to reading about 3,000 kit transistors in every whole-macro run and about 1,100 in every slice run, and to the step counts of the accesses, so the next cuts are fewer runs of the slice (one deck for its read and write) and fewer accesses in the pattern bench.

## Why the total gates nothing

The same circuits and benches took 158.9 and 171.1 core-minutes in fresh-clone runs on the machines where they were written, and 76.3 core-minutes in a fresh clone of ce8628a on an otherwise idle 8-core machine (design review, row 39). CPU time follows the machine and its load as much as the work, so a gate on it fails a fast machine that carries a pending row and a slow one that does not. The cost table now prints the total against the aim of 150 core-minutes for a 2-core machine and judges only memory and its own records. Where work needs a limit, it is a count of runs or of time points.

The fresh-clone run of d18a70b, with the cells' rail, the rbl keeper and the new sleep, wake and hold rows, took 130.8 core-minutes and 24 minutes on 8 cores (macro configuration 127.9, tile 1.5, tests 1.4). The largest shares were sleep_hold 30.0 (12 runs of 400 us asleep), pattern 15.1, qcrit 12.2 with 0.9 for its fault, retention 12.2 and hold_one 9.3 (five 200 us high phases). The table printed it against the aim and CI passed.

The final fresh-clone run, of 7cb6674, ran the tile hold under mismatch at the five corners (180 runs in all, 4.8 core-minutes) and took 145.4 core-minutes and 26 minutes on 8 cores (macro configuration 142.3, tile 1.6, tests 1.4), with every figure the same as on d18a70b.

## The extracted array
The macro's benches now take the extracted array with its ring of 68 dummy cells (note "The macro's benches on the extracted array"). We have no CI run of it yet. From single runs at each bench's hardest corner on a loaded machine, scaled to CI's run counts and to the shares of the CI run of d18a70b (sleep_hold, pattern, retention and hold_one), the whole-macro runs grow from about 96 to about 162 core-minutes, so CI would take about 210 core-minutes before the array's own DRC, LVS and extraction.
- The ring adds 544 transistors, about a quarter of a whole-macro run's time (read at ss 61.4 s before it, 76.9 s with it on the schematic array).
- The extraction's 13,877 capacitors add 8 to 78% more by bench (read at ss 118 to 141 s). The largest shares of the rise are pattern (about 15 core-minutes over its five corners), sleep_hold (14), hold_one (7), read (7), retention (5), write (5), model (5) and march (4).
- One capacitor to vss for each net of the extraction keeps every femtofarad and ran the read at ss in 81.5 s, 1.1% faster than the extraction (140.45 against 142.02 ns). signoff signs off on a netlist of the project's own with `extracted = "path"` if it matches the schematic and holds at least half of Magic's capacitance.

We adopted a milder form: couplings under 0.1 fF grounded at both nets, the rest kept (note "The macro's benches on the extracted array", section The reduced extraction). The read at ss then took 91.8 s against 116.5 s, side by side.

| Fresh-clone CI run | Core-minutes | Macro | Array | Tile | Wall on 8 cores |
|---|---|---|---|---|---|
| 9010a7a, reduced extraction | 220.1 | 213.4 | 2.4 | 2.1 | 39 min |
| 16e6a86, also 1 us steps in sleep_hold and retention and 200 ns in hold_one | 184.1 | 178.4 | 2.1 | 1.7 | 33 min |

- The longer steps moved no printed figure of those benches beyond the last digits (time-step note). sleep_hold fell from 50.1 to 37.3 core-minutes, retention from 22.2 to 12.6 and hold_one from 15.2 to 7.5.
- The largest shares of 16e6a86 are sleep_hold 37.3, pattern 22.9, qcrit 13.8 with 1.1 for its fault, retention 12.6, read 12.3 with 1.6 for its fault, slice_read 11.8, slice_write 10.6, write 10.2, model 9.4, wake 7.9, hold_one 7.5 and march 6.5.
- On a 2-core machine the runs alone would take about 92 minutes at the CPU time that each run took here, with about 4 minutes of install, layout and tests before them. That is inside the 120-minute limit, but not well inside it, and it is still 34 core-minutes over the aim of 150. We did not run CI on a 2-core machine.


A second fresh-clone run, of fd59fe1 (two small code mends, no circuit or bench change), gave every row the same figure and took 168.2 core-minutes and 30 minutes on 8 cores, so the same work varied by 9% between the two runs.

## The sense and sleep-under-mismatch benches
The fresh-clone CI run of b941390 took 275.4 core-minutes and 49 minutes on 8 cores (macro configuration 268.2, array 2.7, tile 2.2, tests 2.0), on another machine than the runs above. The slice and the critical charge, which these changes barely touched, took 1.25 to 1.36 times what they took in the run of 16e6a86 (slice_read 14.8 against 11.8, slice_write 14.4 against 10.6, qcrit 17.6 against 13.8), so most of the rise is the machine.
- The new sleep_mismatch bench took 13.4 core-minutes (three samples) and the sense bench 0.9 (20 runs).
- The largest shares were sleep_hold 57.1, pattern 36.1, retention 23.6, qcrit 17.6 with 1.4 for its fault, read 16.7 with 2.1 for its fault, slice_read 14.8, slice_write 14.4, model 13.8, sleep_mismatch 13.4 and write 12.2.
- A settled-sleep run spends most of its CPU time in the operating point, which ends in gmin stepping: one sleep_hold deck at ff stopped after 2 us of transient took 318 s by hand, against 250 s for the whole 418 us run in CI (own runs on this machine, not side by side). The sleep_hold, retention, standby and sleep_mismatch runs are 21 such operating points. Pinning the ring's nodes at 0 V for it did not shorten it (326 s).
- An earlier fresh-clone run, of 834270f, took 293.9 core-minutes and failed the tile hold at tt, sample 15, because the tile-hold tool no longer started the ring's nodes at 0 V; b941390 restored that.
- At this machine's speed a 2-core machine would need about 135 minutes for the runs, over CI's 120-minute limit. We did not run CI on a 2-core machine. The pending row run_cpu holds this.

