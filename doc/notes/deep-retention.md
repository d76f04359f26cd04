# Deep retention: the cells' own rail

The macro's pull-up sources sit on a rail of their own, vcell, and their n-wells on vdd. Eight lvt headers hold vcell at vdd while the macro is awake. In sleep they turn off and vcell falls until the pull-ups, reverse-biased by their n-wells, leak no more than the headers supply. An NMOS follower from vdd beside each header stops the fall where NMOS leakage would otherwise pull vcell down (sf). This was the third attempt of the 32-cell study below, and it now runs in the macro. In sleep the macro leaks 199.0 pA a bit at ff 70 C and 0.75 V, against 412.2 pA on vdd and the goal of 250 pA.

| Device, one for every 32 cells | Type, W / L (um) | Drain | Gate | Source | Body |
|---|---|---|---|---|---|
| xheader_K | pfet_01v8_lvt 4 / 1 | vcell | asleep | vdd | vdd |
| xfollower_K | nfet_01v8_lvt 0.42 / 1 | vdd | vdd | vcell | vss |

- The cell's port vcell feeds both pull-up sources, and its n-well tap stays on vdd (cell-rails note).
- scripts/generate_netlists.py types the eight pairs into the array, spice/botkeep.sp routes asleep from the control block to their gates, and the slice keeps all eight. The drawn tile brings vcell out as a port, so the critical-charge and tile-hold benches set it apart from vdd.
- The sleep benches (standby, sleep_hold, retention) start from the settled sleep: the operating point with sleep high and each cell's low node held at 0 V for it, so vcell, the high nodes and every current take their settled values. vcell takes about 0.1 ms to settle at ff and far longer at ss 0 C, so a bench that entered sleep from vdd would measure a rail on its way down. The low node is free from the first time step and climbs to its own level, so the benches of data held in sleep stay asleep for 400 us.

## In the macro

| Figure | Condition | Value | Source |
|---|---|---|---|
| Standby a bit in sleep, worst of clk parked low, high and running | ff, 0.75 V, 70 C | 199.0 pA (177.1 clk low, 177.4 clk high) | schematic |
| Array's share of it | ff, 0.75 V, 70 C | 24.2 nA, 94.6 pA a bit | schematic |
| vcell in sleep, settled | five corners and fs at 70 C, 0.6 and 0.75 V | 0.390 V (ff, 0.6 V) to 0.628 V (tt, 0.75 V) | schematic |
| Bits wrong after 400 us asleep from the settled rail | five corners and fs at 70 C, 0.6 and 0.75 V | 0 of 256 at each | schematic |
| Bits wrong after 400 us asleep with the supply at 0.5 V | 70 C, five corners | 0 of 256, but 128 at fs | schematic |
| Bits lost on the tile, rail at 0.339 V, 30 mismatch samples, both values | five corners | 0 of 60 in each of 150 runs | extracted tile |
| The same at fs 70 C | fs, 70 C | up to 33 of 60, in 15 of 30 samples | extracted tile |
| Critical charge in sleep, vcell 0.389 V, n-wells and bitlines on vdd | five corners, 0.6 V | 10.42 fC (ff) to 12.44 fC (ss) | extracted tile |
| Critical charge awake, vcell on vdd | five corners, 0.6 V | 16.50 fC (sf) to 19.73 fC (fs) | extracted tile |
| Write restore to 0.9 vdd | ss, 0.6 V, 0 C | 550.5 ns (508 ns on vdd) | schematic |
| Write restore, 3 whole-macro mismatch samples | ss, 0.6 V, 0 C | 646.4, 665.2 and 1079.4 ns | schematic |

Runs, each `signoff sim signoff/botkeep.toml BENCH ...` with its own `--out` folder: standby at ff and write at ss on 8cf9b02; sleep_hold and retention at every point of their rows (`signoff sim signoff/botkeep.toml sleep_hold retention -j 3`) on da8fa57; tile_hold with `--at vcell=0.339 --samples 30` on ae9ecf2, and at fs 70 C on da8fa57; qcrit with `--samples 0` on 980e7cb. The critical charge and the tile hold run on the tile that signoff extracts from the drawn layout (`make layout`).

### Standby

The standby bench's array figure is one header, one follower and their 32 cells on a supply of their own, times eight. Its vcell settles at 0.5312 V, the same as the array's to 0.1 mV.

| Window, ff 0.75 V 70 C | Macro (pA a bit) | Control (nA) | Array (nA) | Rest (nA) |
|---|---|---|---|---|
| clk parked low | 177.1 | 15.8 | 24.2 | 5.3 |
| clk parked high | 177.4 | 15.9 | 24.2 | 5.3 |
| clk running at 1 MHz | 199.0 | 21.2 | 24.2 | 5.5 |

- The array fell from 78.6 nA (307 pA a bit) on vdd to 24.2 nA, as the study's 94.5 pA a bit foretold. The control block is now almost as large as the array, and the running clock adds 22 pA a bit through it.
- The standby_goal row is met, 51 pA under the goal.
- The model bench now takes the array's share from the same group of 32 cells settled in sleep, in a deck of its own, and adds eight of them to its periphery deck. At ff its model gives 195.55 pA a bit, the worse of clk parked low and high, against 408.15 pA in the last CI run with one cell of each state on vdd (`signoff sim signoff/botkeep.toml model --corner ff --samples 0` on 7ee6106; group 3026.6 pA, periphery 101.0 pA a bit).

### Settled rail and data held in sleep

The sleep_hold bench starts from the settled sleep with the written words, stays asleep for 400 us with clk parked low, wakes, and reads all 16 words 2 us after sleep falls. Every read is compared with the word that the start wrote. It prints vcell 1 us after the start and how far it moved by the end of the sleep (vcell_drift_mv), and the least split of any cell at those two times. The row sleep_hold_function runs it at five corners, at 0.6 and 0.75 V, and sleep_hold_function_fs_hot at fs and 70 C. Its maximum step is 200 ns, since it prints bit counts and levels only.

| Corner | vcell at 0.6 V (V) | vcell at 0.75 V (V) | Largest drift over 399 us (mV) | Bits wrong |
|---|---|---|---|---|
| tt 25 C | 0.4829 | 0.6278 | 0.20 | 0 of 256 at each supply |
| ss 0 C | 0.4402 | 0.5688 | 0.15 | 0 of 256 at each supply |
| ff 70 C | 0.3897 | 0.5312 | 0.18 | 0 of 256 at each supply |
| sf 70 C | 0.4091 | 0.5383 | 0.05 | 0 of 256 at each supply |
| fs 0 C | 0.4221 | 0.5673 | 0.09 | 0 of 256 at each supply |
| fs 70 C | 0.3904 | 0.5309 | 3.69 | 0 of 256 at each supply |

- At tt and 0.65 V, the corner's own supply, the first form of the bench (20 us asleep, on 8cf9b02) gave vcell 0.5311 V and 0 of 256 wrong.
- The start holds each cell's low node at 0 V for the operating point, and the low node then rises to its own level. Where that level is far from 0 V the least split falls through the sleep: at fs 70 C and 0.6 V it ended 10.7 mV below vcell's level at the start, elsewhere within 0.7 mV. At fs 70 C with the supply at 0.5 V every cell lost its data within 200 us, which a 10 us sleep did not show (note "Data lost at fs 70 C with the supply held at 0.5 V in sleep"). So the bench sleeps for 400 us.
- With the maximum step divided by five (40 ns) at ss, the bench gave the same vcell to 2 uV and 0 of 256 wrong at 0.6 and 0.75 V; the drift read -0.32 and -0.71 mV against -0.03 and -0.15 mV, so drifts below 1 mV are at the step's resolution (`--at max_step_divisor=5` on 480235d). The same run at ss and 70 C, 0.6 V, settled at 0.4602 V with 0 of 256 wrong.
- The lowest settled rail is at ff and 0.6 V, 0.3897 V, with fs 70 C at 0.3904 V, both below the 0.409 V of sf that the study took as the lowest. The tile rows take their rail from it.

### Under mismatch

The tile_hold bench sets vcell apart on the extracted tile, with n-wells and bitlines on vdd and wordlines low. It writes every latch of the tile, from the operating point nearest the written state, runs 1 ms, and counts the latches whose split in the direction of their data ends below half of vcell. It writes the tile twice, once with the data and once with its complement, in two runs of the same sample, because mismatch can leave a latch able to hold one value and not the other. The tile's 30 latches (12 cells and the 18 dummies of its ring) give 60 values a sample. We checked that the two runs draw the same mismatch: the delvto of two devices printed the same in both runs of sample 1 at sf, and differed in sample 2.

The row tile_hold_mismatch holds vcell at 0.339 V, 50 mV below the lowest settled rail (0.3897 V, ff at 0.6 V), at five corners with 30 samples each. No latch lost its value in any of the 150 runs. The least split was 0.3115 V of the 0.339 V rail (fs), and 0.3229 V at sf.

fs at 70 C is the weak point. Without mismatch the tile holds there down to 0.30 V and loses every value at 0.25 V (vdd 0.6 V; `tile_hold --corner fs --at temp=70 --at vdd=0.5,0.6 --at vcell=0.25,0.3,0.339,0.39 --samples 0` on 980e7cb). Under mismatch, 30 samples each (`--at temp=70 --at vcell=0.339`, and `vcell=0.36,0.39`, on da8fa57):

| vcell, fs 70 C 0.6 V | Samples that lose a value | Most values lost in one sample |
|---|---|---|
| 0.339 V | 15 of 30 | 33 of 60 |
| 0.36 V | 3 of 30 | 14 of 60 |
| 0.39 V | 0 of 30 | 0 |

The macro's rail settles at 0.3904 V there, so the cells hold at their own rail with no margin under mismatch. The row tile_hold_mismatch_fs_hot fails, and the note "Data lost at fs 70 C with the supply held at 0.5 V in sleep" gives the cause.

### Critical charge in sleep

The qcrit_sleep row runs the critical-charge bench on the extracted tile with vdd at 0.6 V on n-wells and bitlines and the pull-up sources at 0.389 V, the lowest settled rail, at every corner. This replaces the study's proxy, which lowered the n-wells with the sources.

| Corner | Awake, vcell on vdd (fC) | In sleep, vcell 0.389 V (fC) | Weakest case in sleep |
|---|---|---|---|
| tt | 17.95 | 11.15 | q_high |
| ss | 18.93 | 12.44 | q_high |
| ff | 17.63 | 10.42 | q_high |
| sf | 16.50 | 10.77 | qb_high |
| fs | 19.73 | 11.54 | q_high |

- The weakest node in sleep holds 10.42 fC (ff), 2.4 fC above the guaranteed 8 fC. At sf the proxy gave 11.18 fC at 0.40 V, and the real bias gives 10.77 fC at 0.389 V.
- At fs and 70 C, off the five corners, the same bias gives 12.24 fC (`--at temp=70 --at vcell=0.389`, on 9540705).
- The tile's own sign-off configuration still runs the critical charge with vcell on vdd only.

### Write restore

The headers carry a written row's current. At ss 0 C the nominal macro restores its new high node to 0.9 vdd in 550.5 ns, against 508 ns on vdd in the last CI run. The slice's 30 samples at ss gave a mean of 596.0 ns and at most 708.9 ns. One of the three whole-macro mismatch samples at ss restores one cell 79 ns after the next edge, which the architecture's restore budget does not allow. At fs the nominal macro restores in 154.1 ns and its three samples in 177.1 to 190.4 ns, with writes crossing in 116.6 and 138.6 to 149.7 ns (`signoff sim signoff/botkeep.toml write --corner fs` on 41f22d6). Note "Write restore under mismatch with the cell rail" gives the cause and what we tried.

## What has not run

- Entry into sleep from vdd on the whole macro. The sleep benches start from the settled rail, and the wake bench enters sleep from vdd for 8 us only.
- Temperatures other than each corner's own, except fs at 70 C in every sleep figure and one sleep_hold run at tt, 70 C and 0.6 V (vcell 0.4638 V, 0 of 256 wrong, on b07492e with a 50 ns step).
- The whole macro under mismatch in sleep. Mismatch runs on the tile alone.
- The critical charge in sleep under mismatch, and at the rail of each corner rather than the lowest.
- A fix for fs at 70 C, where the cells hold at their settled rail with no margin under mismatch and lose their data at 0.5 V.
- A read or write of the first cycle after sleep with the maximum step divided by five, on the macro with vcell.

## The 32-cell study

The study below chose the rail. Its figures come from a 32-cell slice of the array, before the rail went into the macro.

### Where the array's current goes

The cell_leakage bench types out every device of the cell with an ammeter on each terminal and holds a one and a zero at standby bias (wordlines low, bl, blb and rbl at vdd). Currents are averaged over 2 us after a 1 us settle, from a transient that starts from the written state.

| Device, ff 70 C 0.75 V | Current (pA) |
|---|---|
| off pull-up (pfet_01v8_lvt 0.42 / 2) | 273.2 |
| off pull-down (nfet_01v8 0.42 / 0.5) | 2.0 |
| access device on the low node (nfet_01v8_lvt 1.68 / 0.25) | 17.7 |
| access device on the high node | 0.4 |
| read stack, qb high (each device) | 13.1 to 13.4 |
| read stack, qb low (each device) | 6.6 to 11.7 |
| MIM | 0.06 |
| whole cell from its rail, holding one / zero | 275.1 / 275.2 |
| whole cell from its bitlines, holding one / zero | 29.6 / 31.0 |
| whole cell, mean of both states | 305.5 |

Runs: `signoff sim signoff/botkeep.toml cell_leakage --corner ff` and `--corner tt` (tt: off pull-up 1.05 pA, cell mean 2.28 pA). An on device carries the current of the off devices above or below it (the on pull-down of a cell holding one carries 293.6 pA), so the table lists off devices and totals.

- The off pull-up is 273 pA, not the 180 pA that the plan carried over from the 3 um pull-up. It is 88% of the cell.
- A long lvt channel has almost no DIBL, so the pull-up's current hardly moves with the voltage across it: 273 pA with its source at 0.75 V and 246 pA at 0.3 V, with its n-well on its source. A rail that keeps the n-well on the source cannot cut it.
- The body effect can. With the n-well on vdd (0.75 V) and the source lowered, the same device leaks 102 pA at 0.6 V, 53 pA at 0.5 V and 28 pA at 0.4 V.

Run: `signoff sim benches/retention/retention.toml pull_up_body --corner ff` (benches/retention/pull_up_body.sp).

### The study benches

Each attempt is a 32-cell slice of the array (two rows of 16, 16 ones and 16 zeros) typed out by scripts/generate_retention.py from the cell netlist. Only the cell's supply terminals move: pull-up sources to vcell, pull-up bodies to nwell, NMOS bodies to the substrate. Each attempt's rail devices are one eighth of the array's, because the macro would repeat them once for every 32 cells.

- The sleep bench holds the bitlines with the columns' own precharge devices and the wordlines low. The rail takes about 0.1 ms to settle at ff but far longer than a bench can run at ss 0 C, so the run starts from the settled sleep: the operating point with asleep high, with each cell's node on the fixed rail held by .ic (the low node at 0 V under a lowered rail, the high node at vdd under a raised source). At ff the settled start gave the same rail (0.5973 V) and array current (129.9 pA a bit) as a transient that entered sleep from vdd and ran 200 us. It then runs 100 us asleep, wakes, and checks every cell 20 us later.
- The write bench writes the complement into one row of 16 through the macro's own columns at ss 0 C, with the whole array's eight copies of the rail devices, since a write loads one row. It prints the time from wwl rising to the new high node at 0.9 vdd.
- The leakage is the slice's current from vdd (rail devices, n-wells and bitlines) over the last four fifths of the sleep, divided by 32. The estimate for the macro adds the control (57 pA) and rest (22 pA) a bit of the standby bench with clk parked. The standby bench now reads 412.4 pA a bit at worst, with the clock running (sleep-latch-leak note), so the worst clock case adds about 105 pA a bit beside the array's 307, and we give that estimate too.
- The critical charge at the sleep rail is the extracted tile's qcrit bench at that supply, `signoff sim signoff/botkeep.toml qcrit --corner C --at vdd=LEVEL --samples 0`, at a level at or below the slice's rail. It is a proxy: it lowers the n-wells with the sources, so it leaves out the pull-ups' reverse body bias, which weakens the pull-up that restores a struck high node. It also leaves out the bitlines at vdd, which feed the high node through its access device.

Runs: `make retention-study` (benches/retention/retention.toml; each run in build/retention). The sweeps below name their `--at` settings.

### First attempt: lowered array rail, header 1 um a copy

A pfet_01v8_lvt header of 1 x 1 um for every 32 cells (gate asleep) and an nfet_01v8_lvt follower of 0.42 x 1 um (drain and gate on vdd, source on vcell).

We first used a diode-connected pfet_01v8_lvt keeper in place of the follower. At sf 70 C, 0.6 V, the rail's current is mostly NMOS leakage, which the n-well bias does not cut, and the slow PMOS keeper let the rail fall to 0.27 V, where every cell lost its data. A keeper wide enough for sf held the ff rail at 0.68 V (204 pA a bit for the array). The NMOS follower is strong exactly at sf, so it fixed sf without raising ff.

| Corner | Rail in sleep (V) | Array (pA a bit) | Data held | Rail back within 10 mV (ns) | Critical charge at the rail (fC) |
|---|---|---|---|---|---|
| tt 0.65 V 25 C | 0.497 | 1.12 | yes | 246 | 14.40, at 0.49 V |
| ss 0.6 V 0 C | 0.427 | 0.053 | yes | 1447 | 13.47, at 0.42 V |
| ff 0.75 V 70 C | 0.511 | 86.4 | yes | 120 | 14.63, at 0.51 V |
| sf 0.6 V 70 C | 0.408 | 41.6 | yes | 549 | 11.18, at 0.40 V |
| fs 0.6 V 0 C | 0.432 | 4.64 | yes | 345 | 12.91, at 0.42 V |

- Macro estimate at ff: 86.4 + 57 + 22 = 165 pA a bit with clk parked, about 192 pA a bit with the clock running.
- Write restore at ss 0 C: 529 ns with 20 mV of rail droop, against 432 ns with today's rails in the same bench.
- It meets the three conditions (lower standby, data held, 8 fC), but it is not kept: the restore is 22% slower, where the macro's restore under mismatch already reached 757 ns against the next edge, and the rail's return takes 1447 ns of the 2000 ns stated for the first edge after sleep.

Runs: `signoff sim benches/retention/retention.toml lowered_rail_sleep --corner tt,ss,ff,sf,fs -j 1` and `lowered_rail_write --corner ss -j 1`; the critical charge from `signoff sim signoff/botkeep.toml qcrit --corner C --at vdd=LEVEL --samples 0 -j 1` at the levels in the table, which serve the third attempt too.

### Second attempt: raised source rail

The cells' NMOS sources go to a rail of their own, with an nfet_01v8_lvt footer of 4 x 0.25 um for every 32 cells (gate awake) and a diode-connected nfet_01v8_lvt keeper of 0.42 x 1 um. The NMOS bodies stay on the substrate, so the substrate taps leave the cell and the read and write currents pass the footer.

| Corner | Source rail (V) | Cell supply (V) | Array (pA a bit) | Data held |
|---|---|---|---|---|
| tt | 0.178 | 0.472 | 0.84 | yes |
| ss | 0.096 | 0.504 | about 0 | yes |
| ff | 0.293 | 0.457 | 256.7 | yes |
| sf | 0.099 | 0.501 | 5.0 | yes |
| fs | 0.285 | 0.315 | 2.8 | no, every cell at its balance point |

- Macro estimate at ff: 256.7 + 57 + 22 = 336 pA a bit with clk parked (about 362 with the clock running), over the goal. The off pull-up keeps its body on its source and its 273 pA. The source rail cuts only the bitline current (27 to 0.6 pA a bit).
- At fs the slow NMOS keeper lets the source rise to 0.285 V and the cells lose their data.
- Rejected on leakage and on data at fs. We did not measure its write or its critical charge.

### Third attempt: lowered array rail, header 4 um a copy

The first attempt with a 4 x 1 um header a copy. A wider header costs little in sleep, because the body bias, not the header, sets how far the rail falls: the array rose from 86.4 to 94.5 pA a bit at ff. It restores and wakes faster.

| Corner | Rail in sleep (V) | Array (pA a bit) | Data held | Rail back within 10 mV (ns) | Critical charge at the rail (fC) |
|---|---|---|---|---|---|
| tt 0.65 V 25 C | 0.531 | 1.22 | yes | 73 | 14.40, at 0.49 V |
| ss 0.6 V 0 C | 0.441 | 0.053 | yes | 644 | 13.47, at 0.42 V |
| ff 0.75 V 70 C | 0.531 | 94.5 | yes | 41 | 14.63, at 0.51 V |
| sf 0.6 V 70 C | 0.409 | 41.6 | yes | 213 | 11.18, at 0.40 V |
| fs 0.6 V 0 C | 0.422 | 4.26 | yes | 44 | 12.91, at 0.42 V |

- Macro estimate at ff: 94.5 + 57 + 22 = 174 pA a bit with clk parked, about 200 pA a bit with the clock running, against the goal of 250.
- Write restore at ss 0 C: 472 ns, against 432 ns with today's rails in the same bench, with 7.7 mV of rail droop.
- Critical charge: 11.18 fC at sf 0.40 V is the weakest, above 8 fC at every corner. At tt the tile gives 13.17 fC at 0.45 V, so the margin holds somewhat below the rail too.
- Wake-up: the rail is back within 10 mV of vdd 644 ns after asleep falls at ss, inside the 2000 ns stated for the macro.
- With the maximum step divided by five (`signoff sim benches/retention/retention.toml lowered_rail_wide_write lowered_rail_wide_sleep --corner ss --at max_step_divisor=5 -j 2`) the restore reads 473.0 ns and the wake-up 644 ns, within 1%.

Runs: `signoff sim benches/retention/retention.toml lowered_rail_sleep --corner tt,ss,ff,sf,fs --at header_w=2,4 -j 1` and `lowered_rail_write --corner ss --at header_w=4 -j 1`, the same netlists as the committed lowered_rail_wide benches, and the qcrit runs named in the table. The cell and slice runs were made before the kit option bypass=1 came into the configuration; the cell_leakage bench at ff moved by 0.03% with it (273.3 pA off pull-up, 305.5 pA cell mean).

### Cutting the vact header

The control block's header leaks 14 nA (57 pA a bit). We checked whether another flavour could carry its 2.7 uA at 40 mV at ss 0 C for less leakage (benches/retention/header_flavours.sp, ss and ff):

| Flavour | At 40 mV, ss 0 C (nA/um) | Off, ff 70 C (pA/um) | Width for 2.7 uA (um) | Leakage at that width (nA) |
|---|---|---|---|---|
| pfet_01v8_lvt, 4 um | 12.98 | 67.8 | 208 | 14.1 |
| pfet_01v8, 0.25 um | 0.176 | 0.119 | 15400 | 1.8 |
| pfet_01v8_hvt, 0.15 um | 0.114 | 0.567 | 23600 | 13.4 |

A standard-threshold header would cut the leakage eight times but needs 74 times the width, more area than the array, so the header stays as it is. The lowered array rail meets the goal without it.
