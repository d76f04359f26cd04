# Deep retention: three attempts at 250 pA a bit

The macro leaks 386 pA a bit in sleep at ff 70 C and 0.75 V with clk parked (array 307, control 57, rest 22, standby bench). The goal is 250 pA a bit. We kept the third attempt: the array's pull-ups get a rail of their own (vcell), which an lvt header holds at vdd while awake, and which falls in sleep until the pull-ups, reverse-biased by their n-wells on vdd, leak no more than the header supplies. An NMOS follower from vdd stops the fall where NMOS leakage would otherwise pull the rail down (sf). The estimate for the whole macro is 174 pA a bit with clk parked and about 200 pA a bit with the clock running. Every figure below is from the schematic; the critical charge is from the extracted tile.

## Where the array's current goes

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

## The study benches

Each attempt is a 32-cell slice of the array (two rows of 16, 16 ones and 16 zeros) typed out by scripts/generate_retention.py from the cell netlist. Only the cell's supply terminals move: pull-up sources to vcell, pull-up bodies to nwell, NMOS bodies to the substrate. Each attempt's rail devices are one eighth of the array's, because the macro would repeat them once for every 32 cells.

- The sleep bench holds the bitlines with the columns' own precharge devices and the wordlines low. The rail takes about 0.1 ms to settle at ff but far longer than a bench can run at ss 0 C, so the run starts from the settled sleep: the operating point with asleep high, with each cell's node on the fixed rail held by .ic (the low node at 0 V under a lowered rail, the high node at vdd under a raised source). At ff the settled start gave the same rail (0.5973 V) and array current (129.9 pA a bit) as a transient that entered sleep from vdd and ran 200 us. It then runs 100 us asleep, wakes, and checks every cell 20 us later.
- The write bench writes the complement into one row of 16 through the macro's own columns at ss 0 C, with the whole array's eight copies of the rail devices, since a write loads one row. It prints the time from wwl rising to the new high node at 0.9 vdd.
- The leakage is the slice's current from vdd (rail devices, n-wells and bitlines) over the last four fifths of the sleep, divided by 32. The estimate for the macro adds the control (57 pA) and rest (22 pA) a bit of the standby bench with clk parked. The standby bench now reads 412.4 pA a bit at worst, with the clock running (sleep-latch-leak note), so the worst clock case adds about 105 pA a bit beside the array's 307, and we give that estimate too.
- The critical charge at the sleep rail is the extracted tile's qcrit bench at that supply, `signoff sim signoff/botkeep.toml qcrit --corner C --at vdd=LEVEL --samples 0`, at a level at or below the slice's rail. It is a proxy: it lowers the n-wells with the sources, so it leaves out the pull-ups' reverse body bias, which weakens the pull-up that restores a struck high node. It also leaves out the bitlines at vdd, which feed the high node through its access device.

Runs: `make retention-study` (benches/retention/retention.toml; each run in build/retention). The sweeps below name their `--at` settings.

## First attempt: lowered array rail, header 1 um a copy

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

## Second attempt: raised source rail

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

## Third attempt: lowered array rail, header 4 um a copy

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

## Cutting the vact header

The control block's header leaks 14 nA (57 pA a bit). We checked whether another flavour could carry its 2.7 uA at 40 mV at ss 0 C for less leakage (benches/retention/header_flavours.sp, ss and ff):

| Flavour | At 40 mV, ss 0 C (nA/um) | Off, ff 70 C (pA/um) | Width for 2.7 uA (um) | Leakage at that width (nA) |
|---|---|---|---|---|
| pfet_01v8_lvt, 4 um | 12.98 | 67.8 | 208 | 14.1 |
| pfet_01v8, 0.25 um | 0.176 | 0.119 | 15400 | 1.8 |
| pfet_01v8_hvt, 0.15 um | 0.114 | 0.567 | 23600 | 13.4 |

A standard-threshold header would cut the leakage eight times but needs 74 times the width, more area than the array, so the header stays as it is. The lowered array rail meets the goal without it.

## Verdict

The third attempt is kept on the schematic slice: it lowers the estimate to 174 pA a bit (about 200 with the clock running), holds data at all five corners in sleep, and keeps at least 11.18 fC at the sleep rail (proxy, extracted tile). It costs 9% of write restore at ss 0 C and 644 ns of wake-up at ss. What has not run: the restore under mismatch, the critical charge with the n-wells on vdd (the proxy's gap), the entry into sleep from vdd at corners other than ff, and any whole-macro bench with the new rail, since the control and top-level netlists are not ours to change.

## What the macro needs

- Cell: pull-up sources on a new port vcell, pull-up bodies on vdd (cell-rails note).
- Array: vcell as one net over all 256 cells, and eight copies of the rail devices:

| Device | Type, W / L (um) | Drain | Gate | Source | Body |
|---|---|---|---|---|---|
| xarray_header_K | pfet_01v8_lvt 4 / 1 | vcell | asleep | vdd | vdd |
| xarray_follower_K | nfet_01v8_lvt 0.42 / 1 | vdd | vdd | vcell | vss |

- Control: asleep, already a port of botkeep_ctrl, routed to the eight header gates. No new pin on the macro.
- Wake-up: vcell returns within 644 ns at ss, while vact returns, so the 2000 ns stated for the first edge stands. The wake bench should print vcell with vact.
- The array and the slice netlists must type out the new cell port.
