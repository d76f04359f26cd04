# Botkeep datasheet

Botkeep is a 256-bit SRAM macro (16 words of 16 bits) for an always-on sensor chip on SKY130. It runs near threshold, on a 0.6 to 0.75 V rail from 0 to 70 C. Its cell is an 8T cell, a 6T latch with a two-transistor read buffer on its own read wordline and read bitline, so a read never touches the storage nodes. A cap_mim_m3_1 capacitor of 2 x 2 um is stacked over each cell between its two storage nodes. A particle strike on one node must drag the other node with it, so the capacitor raises the critical charge two to three times. Reads and writes are synchronous to the rising edge of clk. A sleep pin keeps the data and powers down the periphery.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | clock. The low phase precharges and opens the input latches, and the high phase reads or writes. |
| ce | in | chip enable, latched at the rising edge. A cycle with ce low is idle. |
| we | in | write enable, latched |
| sleep | in | sleep, latched while clk is low. High keeps the data and powers down the periphery. |
| a[3:0] | in | word address, latched |
| d[15:0] | in | write data, latched |
| q[15:0] | out | read data, held from the end of a read until the next read, through idle cycles and sleep |
| vdd, vss | supply | 0.6 to 0.75 V |

## Timing

The clock runs from a stopped clock to 1 MHz and may stop high or low. The setup and hold figures are those that every bench uses. A keeper in each sense block holds a read bitline that holds a one, so a clock stopped high after a read keeps q. The longest high phase run is 200 us, in a read of ones at the leakiest corners (hold_one bench).

| Parameter | Value | Condition |
|---|---|---|
| Clock period | 1 us or longer | 500 ns high or longer; 200 us high run by the hold_one bench |
| Setup of ce, we, sleep, a and d before the rising edge of clk | 940 ns | inputs change 60 ns after each rising edge |
| Hold after the rising edge | 60 ns | |
| Read access, rising edge to the last q at 50% | 136.0 ns (read bench, own run on commit 2250c8d, schematic; 136.9 ns with the maximum step divided by five), limit 200 ns | ss, 0.6 V, 0 C |
| Write, rising edge to the storage nodes crossing | 104.4 ns (CI run, schematic), limit 200 ns | ss, 0.6 V, 0 C |
| Wake-up, from the latched sleep falling to the first rising edge with ce high | 2 us at the five sign-off corners, 3 us at sf, 0.6 V, 0 C | the latched sleep falls with the later of sleep falling and the next falling edge of clk |

### Wake-up

The wake-up counts from the later of sleep falling and the next falling edge of clk, because sleep is latched while clk is low. A sleep pin that falls inside a high phase acts only when clk falls, and the header of vact turns on then. Counted from the pin, a 2 us high phase over the fall of sleep left vact at 0.1 mV at an edge 2.04 us after the pin at ss, and lost a write (design review, row 36).

The wake bench wakes twice from a drained vact: once with clk low when sleep falls, and once with sleep falling 60 ns into a 2 us high phase, so that the latched sleep falls 1.94 us after the pin. Each first edge with ce high comes 2 us after the latched sleep falls (1975.6 to 1978.6 ns at the pins, the bench placing it 20 ns inside the stated time) and writes a word that flips every bit, which is then read. t_wake_ns in the bench's output is this stated setting, not a measurement. The measured figure, held by the wake_time row, is the latched sleep falling to vact at 95% of vdd. The wake_half bench wakes once with the first edge at half the stated time, 1 us, and has its own row at ss.

Own runs on commit 1c90796, schematic, one run a corner:

| Bench | Corner | Bits wrong | Latched sleep to vact at 95%, worst | vact at the first edges | vcell at the first edges | Least high node at the first edges |
|---|---|---|---|---|---|---|
| wake | ss, 0.6 V, 0 C | 0 of 80 | 1053.6 ns | 0.600 and 0.600 V | 0.600 and 0.600 V | 0.600 and 0.600 V |
| wake | tt, 0.65 V, 25 C | 0 of 80 | 154.9 ns | 0.650 and 0.650 V | 0.650 and 0.650 V | 0.650 and 0.650 V |
| wake | ff, 0.75 V, 70 C | 0 of 80 | 54.4 ns | 0.729 and 0.729 V | 0.750 and 0.750 V | 0.729 and 0.729 V |
| wake | sf, 0.6 V, 70 C | 0 of 80 | 352.2 ns | 0.600 and 0.600 V | 0.600 and 0.600 V | 0.600 and 0.600 V |
| wake | fs, 0.6 V, 0 C | 0 of 80 | 310.8 ns | 0.598 and 0.598 V | 0.600 and 0.600 V | 0.598 and 0.598 V |
| wake_half | ss, 0.6 V, 0 C | 0 of 48 | 1126.1 ns | 0.544 V | 0.600 V | 0.544 V |

- The least high node is the lowest of vact, vcell and the high node of every cell of the array at the first rising edge after the wake. Where two figures stand, they are the wake with clk low and the wake inside the 2 us high phase.
- The first edges came 1975.6 to 1978.6 ns after the latched sleep fell at the pins, and 995.6 ns in the wake_half bench. The latched sleep fell 1935.0 to 1936.1 ns after the sleep pin in the second wake.
- At ff 70 C vact settles 21 mV under vdd at the first edges, and it is the least high node there.
- With the maximum step divided by five (max_step_divisor=5) the wake bench at ss gave 1043.6 ns to vact at 95% and 0 bits wrong, and the wake_half bench 0 bits wrong with vact at 0.547 V at its first edge (own runs on commit 1c90796).
- At half the stated time at ss the first write still held, but it took 236.5 ns to the crossing against 105.8 ns at the stated time, and vact reached 95% of vdd 1126 ns after the latched sleep fell, later than the 1054 ns of a wake with no access, since the first edge draws on it. So at ss the stated 2 us is about twice what function needs, and at 1 us an access is not yet at full speed.

The five sign-off corners run sf only at 70 C. At sf, 0.6 V and 0 C the lvt header of vact is at its weakest, and 2 us is not enough. The wake bench there found vact at 0.520 and 0.531 V at its first edges and at 95% of vdd 2439.7 ns after the latched sleep fell, and the first write of each wake was lost (48 of 80 bits wrong). With its first edges 3 us after the latched sleep fell the same bench wrote and read every bit, vact reached 95% of vdd within 2218.9 ns and the first write crossed in 118.8 ns (own runs on commit 982181a, extracted array; the 3 us copy of the bench was typed out from scripts/generate_benches.py outside the project).

### Read output window

- q is valid from the read access time after the rising edge of a read until the rising edge of the next read. Idle cycles and writes leave q unchanged.
- Between a read's rising edge and its access time q may glitch, and it must not be sampled there (design review, row 6). In the read bench's second read of a word of zeros at ss and 0.6 V, every q rose past half of vdd before it fell back (make datasheet-runs, schematic). The same read at 0.65 V and above showed no glitch.

### Modes

| Mode | sleep | ce | What is on | Leaves it in |
|---|---|---|---|---|
| Access | 0 | 1 | everything | one cycle |
| Idle | 0 | 0 | everything, no wordline rises | the next edge |
| Sleep | 1 | any | cells' pull-ups on vcell, which falls to its settled level (0.41 to 0.64 V), output keepers on vdd, vact off and drained | the wake-up time after the latched sleep falls |

- A cycle whose latched ce is low neither reads nor writes, whatever we, a and d do. Idle cycles run at any count and any clock rate, and the next cycle with ce high works at full speed.
- sleep is latched while clk is low. With clk low it acts at once, and with clk high it acts when clk falls, so a sleep edge never acts as a clock edge and never cuts an access short.
- With clk stopped high the macro stays in the access of that edge whatever sleep does, and a read keeps driving q. The pattern bench reads a word of ones, parks clk high for 8 us with sleep raised 50 ns after the edge, lets clk fall so that sleep acts, and wakes 8 us later. q held the ones through the parked phase, the sleep and the wake-up, and the next read worked (pattern bench, own runs on commit 1c90796 at the five corners, schematic, 0 of 432 bits wrong at each).
- In sleep clk may run, park high or park low, and ce, we, a and d are ignored. vact drains to a few mV within 8 us.
- The wake-up counts from the latched sleep falling, the later of sleep falling and the next falling edge of clk. Rising edges within the wake-up time of it must have ce low, and the first rising edge with ce high may come the wake-up time after it: 2 us at the five sign-off corners and 3 us at sf, 0.6 V, 0 C.
- Data is undefined after power-up until it is written. After power-up the sleep latch may be set, so the first rising edge with ce high comes a wake-up time after clk is first low with sleep low.

## Operating conditions

| Condition | Range | Note |
|---|---|---|
| Supply for reads and writes | 0.6 to 0.75 V | reads and writes fail at ss and 0.55 V |
| Supply for holding data | 0.6 to 0.75 V | in sleep, from the settled cell rail (sleep_hold bench), and at fs 70 C, 0.6 V under mismatch (sleep_mismatch bench, three samples). At 0.5 V and 70 C the data is held at all five corners (retention bench, stretch row) |
| Temperature | 0 to 70 C | |
| Clock | stopped to 1 MHz | high phase of 500 ns to 200 us run |
| Wake-up | 2 us at the five sign-off corners, 3 us at sf, 0.6 V, 0 C | from the later of sleep falling and the next falling edge of clk (section Wake-up) |
| Output load | 10 fF and one kit inverter on each q | as in every bench |

## Results

The signed-off figures come from `bash .ci/run` in a fresh clone of commit b941390, which runs `signoff run` on the macro's, the tile's and the array's configurations and passed (the CI run). Figures that CI does not print come from own `signoff sim` runs on the commit named in the Run column, each in its own folder. Critical charge and the tile's hold come from the extracted tile, drawn with its vcell line. The macro's figures come from the extracted array (the drawn 16 x 16 array with its ring of dummy cells, capacitance only, couplings under 0.1 fF grounded at both nets) with the other blocks as schematics, transistors and junction areas on every device. Rows marked schematic ran before the array was drawn. The model's figures are in "Model" below.

| Figure | Condition | Value | Run | Source |
|---|---|---|---|---|
| Critical charge, weakest of four cases | 500 ps, 0.6 V, five corners | 16.50 fC (sf), up to 19.73 fC | CI run | extracted tile |
| Critical-charge spread, sigma over mean of 30 samples | tt, 0.6 V | 1.96% | CI run | extracted tile |
| Guaranteed critical charge, weakest of four cases | 500 ps, 0.6 V, five corners | 16.50 fC (sf), at least 8 fC guaranteed | CI run | extracted tile |
| Guaranteed critical charge in sleep, pull-up sources at the lowest settled rail (0.389 V), n-wells and bitlines at 0.6 V | 500 ps, five corners | 10.42 fC (ff), up to 12.44 fC, at least 8 fC guaranteed | CI run | extracted tile |
| Read access | ss, 0.6 V, 0 C | 142.3 ns | CI run | extracted array |
| Read access of a one after a zero | sf, 0 C, 0.6 V | 134.4 ns; with the keeper gated and a 1.5 um output pull-up, a trial, 201.4 ns; with the ratioed keeper of 47ad10a q stayed low | own runs on 2452549 and the trial (note "Reads of a one after a zero returned zero at sf when cold") | extracted array |
| Write to the storage nodes crossing | ss, 0.6 V, 0 C | 113.6 ns | CI run | extracted array |
| Write restore of the new high node to 0.9 vdd | ss, 0.6 V, 0 C | 642.6 ns (550.5 ns on the schematic array, 508 ns before the cell rail) | CI run | extracted array |
| Write restore, 3 mismatch samples | ss, 0.6 V, 0 C | 803.1, 945.3 and 932.9 ns, before the next edge; new draws, one of which took 1079.5 ns on the schematic array (note "Write restore under mismatch with the cell rail") | CI run | extracted array |
| Standby leakage a bit in sleep, every q high, worst of clk parked low, parked high and running at 1 MHz, from the settled cell rail | ff, 0.75 V, 70 C | 211.0 pA (189.1 clk low, 189.4 clk high) | CI run | extracted array |
| Standby leakage a bit in sleep, every q low, the same clock cases | ff, 0.75 V, 70 C | 264.9 pA (243.0 clk low, 243.3 clk high), over the plan's 250 pA goal, since the output pull-ups leak with q low | own run on 982181a, the standby bench typed out with every q low | extracted array |
| Cell leakage at standby bias with its rail on vdd, mean of the two states | ff, 0.75 V, 70 C | 305.5 pA, of which the off pull-up 273 pA | CI run | schematic cell |
| Average power, alternating reads and writes, every write flipping its word | tt, 0.65 V, 25 C, 1 MHz | 0.934 uW | CI run | extracted array |
| March, every word in both polarities | tt | 0 of 512 bits wrong | CI run | extracted array |
| Pattern with idle cycles, sleep with the clock running, parked low and parked high, a read of ones with clk parked high into sleep, and wake-ups | five corners | 0 of 432 bits wrong at each | CI run | extracted array |
| Wake-up, first write and read 2 us after the latched sleep falls with vact drained, twice, once with sleep falling inside a 2 us high phase | five corners | 0 of 80 bits wrong at each | CI run | extracted array |
| Latched sleep falling to vact at 95% of vdd, worse of the two wakes | five corners | 54.6 ns (ff) to 1060.3 ns (ss) | CI run | extracted array |
| Wake-up with the first edge at half the stated time | ss, 0.6 V, 0 C | 0 of 48 bits wrong, first write 255.0 ns | CI run | extracted array |
| Read of ones with a 200 us high phase | ff and sf 70 C at 0.6 and 0.75 V, fs 70 C | 0 of 48 bits wrong at each; rbl fell at most 0.0028 mV over the last 20 us (sf, 0.6 V) | CI run | extracted array |
| Data held in sleep, 400 us from the settled cell rail, then every word read | five corners and fs at 70 C, 0.6 and 0.75 V | 0 of 256 bits wrong at each; vcell settles at 0.410 to 0.645 V, the ring's dummies drawing nothing from it | CI run | extracted array |
| Data held in sleep under mismatch, a checkerboard 500 us asleep, 10 us with the clock running, 40 us parked high, then a wake-up and every word read | fs, 0.6 V, 70 C, 3 samples | 0 cells lost and 0 bits wrong in each; vcell 0.413 to 0.421 V, least held split 0.394 V | CI run | extracted array |
| Retention, 400 us asleep with the supply at 0.5 V | 70 C, five corners | 0 of 256 bits wrong at each; vcell 0.316 V (ff) to 0.393 V (ss), least split 0.213 V (fs) | CI run | extracted array |
| Bits lost with the cell rail at 0.339 V, 50 mV below its lowest settled level before the array was drawn, both values, 30 mismatch samples | five corners | 0 of 24 in every sample, the unpowered ring not counted | CI run (150 samples) | extracted tile |
| The same at fs 70 C | fs, 70 C, vcell 0.339 V | lost in 11 of 30 samples, at most 8 of 24 values (before the ring was unpowered, 15, 3 and 0 of 30 at 0.339, 0.36 and 0.39 V in tile_hold runs on da8fa57) | CI run, own runs | extracted tile |
| Read access, 3 mismatch samples | ss and fs | 100.4 to 176.7 ns | CI run | extracted array |
| Write, 3 mismatch samples | ss and fs | 126.7 to 179.2 ns, new draws | CI run | extracted array |
| Slice read access, mean plus 3 sigma of 30 samples | ss | 194.5 ns | CI run | slice, lines loaded as the extracted array |
| Slice write, mean plus 3 sigma of 30 samples | fs | 130.7 ns with the 6 um write drivers (159.0 ns with 4 um; ss 129.2 ns) | CI run | slice, lines loaded as the extracted array |
| Model read access against the transistors | five corners | 3.07% at tt, 2.80% at ss, 0.80 to 3.00% elsewhere | CI run | model against extracted array |
| Critical charge with the MIM removed from the extraction | 500 ps, 0.6 V, five corners | 6.55 fC (ss), up to 8.86 fC | make qcrit-without-mim | extracted tile, MIM removed |
| Critical charge of the cell drawn without its MIM | 500 ps, 0.6 V, five corners | 4.79 fC (ss), up to 7.12 fC | make qcrit-drawn-without-mim | extracted tile, drawn without MIM |
| Critical charge against strike time constant | tt, 0.6 V, 250 to 750 ps | 17.53 to 18.46 fC | make datasheet-runs | extracted tile |
| Critical charge against supply, vcell on vdd | tt, 500 ps, 0.5 to 0.75 V | 14.76 to 23.11 fC | make datasheet-runs | extracted tile |
| Read access against supply | ss, 0 C, 0.6 to 0.75 V | 134.8 down to 35.0 ns | make datasheet-runs | schematic |
| Standby leakage a bit in sleep against temperature | ff, 0.75 V, 0 to 70 C | 15.2 up to 199.0 pA | make datasheet-runs | schematic |

- Before the rbl keeper, a 20 us read of ones let rbl fall by 109 mV at sf, and a 200 us high phase lost every q (design review, row 37). With the keeper rbl settles within 7.2 mV of vdd at sf (note "An rbl holding a one droops 109 mV at sf over a 20 us high phase").

The last six rows come from the datasheet's own runs. The critical-charge rows ran on commits 17f2ff1 (with and without the MIM) and 9540705 (time constant and supply), on the tile drawn with its vcell line, and the standby sweep on 9540705. The read sweep ran on commit 32d51b8, with the sleep pin and before the cell rail.

## The cell with and without its MIM

We compare the cell with the same cell without its capacitor, at the same 0.6 V rail and with the same 500 ps strike, on the extracted tile at the five sign-off corners. The cell without its MIM is taken two ways.

- MIM removed from the extraction. `make qcrit-without-mim` copies the extraction of the drawn tile (`signoff extract signoff/botkeep_tile.toml botkeep_tile`) with every cap_mim_m3_1 removed, checks that the copy has 0 of the 30 MIM devices and all 240 transistors, and runs the critical-charge bench on the copy. The copy keeps every extracted wiring capacitance, including 1.40 fF between the struck cell's two storage nodes, part of which comes from the capacitor's plates and straps.
- Cell drawn without its MIM. `make qcrit-drawn-without-mim` applies the planted fault's patch (tests/faults/mim_left_out.patch) to a copy of the project, which takes the capacitor, its plate pads, the metal4 strap and their vias out of the cell's schematic and layout script alike, draws and extracts that tile and runs the same bench. This is the cell that a designer would draw without the MIM.

`make qcrit-with-mim` runs the bench on the extraction of the drawn tile itself, which is what `signoff sim signoff/botkeep.toml qcrit` simulates.

| Corner | Temperature | With MIM | MIM removed from the extraction | Drawn without MIM | Ratio, with to drawn without |
|---|---|---|---|---|---|
| tt | 25 C | 17.95 fC (q_high) | 7.25 fC (q_high) | 5.48 fC (q_high) | 3.3 |
| ss | 0 C | 18.93 fC (q_high) | 6.55 fC (q_high) | 4.79 fC (q_high) | 4.0 |
| ff | 70 C | 17.63 fC (q_high) | 8.86 fC (q_high) | 7.12 fC (q_high) | 2.5 |
| sf | 70 C | 16.50 fC (q_high) | 6.88 fC (q_high) | 5.12 fC (q_high) | 3.2 |
| fs | 0 C | 19.73 fC (q_high) | 8.09 fC (q_low) | 6.09 fC (q_low) | 3.2 |

These ran on commit 17f2ff1, on the tile drawn with its vcell line, with vcell on vdd (make qcrit-with-mim, qcrit-without-mim and qcrit-drawn-without-mim). On the tile before its vcell line (c5621ef and 1a069f6) each figure was within 0.06 fC of these.

![Critical charge by corner with and without the MIM](qcrit_corners.png)

- The MIM raises the critical charge 2.5 to 4.0 times over the cell drawn without it. Without it the weakest corner is ss, and with it sf.
- Both cells meet the specification's 2.0 fC at every corner. Only the cell with its MIM meets the guaranteed 8 fC below.
- The first build's schematic cell without its MIM held 3.1 to 5.4 fC (design review, row 19). The cell drawn without its MIM holds 4.79 to 7.12 fC. We have not split the difference between the changes to the cell since then and the extracted wiring.

## Plots

Each plot names in its footnote the make target and the run folder it comes from, with the commit. The title says whether it comes from the extracted tile or the schematic macro.

![Critical charge against the strike's time constant](qcrit_tau.png)

Critical charge at tt and 0.6 V rises from 17.53 fC at 250 ps to 17.95 fC at 500 ps and 18.46 fC at 750 ps. A slower pulse leaves the restoring transistor more time to carry charge away while the pulse lasts, so the figure rises, by 5% from 250 to 750 ps.

![Critical charge against supply](qcrit_supply.png)

Critical charge at tt with a 500 ps strike grows almost in proportion to the rail, from 14.76 fC at 0.5 V to 23.11 fC at 0.75 V, because the strike must move the storage nodes through a swing that scales with vdd.

![Read access against supply at ss](read_supply.png)

Read access at ss and 0 C falls from 134.8 ns at 0.6 V to 64.2, 43.9 and 35.0 ns at 0.65, 0.7 and 0.75 V. At 0.55 V, below the specification's rail, writes no longer finish and reads no longer trip the sense within the high phase, so that run read 32 of 64 bits wrong and gave no valid access time (note "Reads and writes fail at ss, 0 C and 0.55 V").

![Standby leakage against temperature at ff](standby_temperature.png)

Standby leakage in sleep at ff and 0.75 V, the worst of clk parked low, parked high and running at 1 MHz, is 15.2, 24.1, 80.6 and 199.0 pA a bit at 0, 25, 50 and 70 C, each from the cells' rail settled at that temperature (0.576 V at 0 C down to 0.531 V at 70 C). At 70 C the array is 24.2 of 51.0 nA for the macro, and the running clock adds 22 pA a bit to the 177 pA with clk parked. At 0 C the running clock is most of the figure (15.2 against 1.9 pA a bit with clk low), because the sleep latch's small clock gate then costs more than every leaking device together. With the pull-ups on vdd the same sweep gave 26.3, 49.3, 164.3 and 412.2 pA a bit (commit 32d51b8).

## Layout

The array is drawn: 16 x 16 cells stepped without mirroring inside a ring of 68 dummy cells with their dummy MIMs, metal4 straps of vcell, vdd and vss in every row between the MIMs, metal3 spines on both sides, and the eight header and follower pairs of the cells' rail along the right edge. Wordlines leave on metal1 at the left edge at the 4.9 um row pitch and bitlines on metal2 at the bottom edge at the 6.7 um column pitch. The layout notes give the floorplan, the straps and the checks.

![The 16 x 16 array as drawn, with its dummy ring, spines and rail devices](array.png)

| Area | Size | um2 a bit |
|---|---|---|
| 256 cells | 107.2 x 78.4 um, 8,404 um2 | 32.8 |
| Array with its dummy ring, spines and rail devices | 138.8 x 88.37 um, 12,266 um2 | 47.9 |

Run: `make layout`, then `signoff run signoff/botkeep_array.toml` on 4129805 (drawn array: DRC clean in the kit's KLayout deck and Magic's full rules, LVS 2932 devices and 83 ports matched). The decoder, column, sense and control blocks are not drawn yet, so the macro's area is not known. The plan's goal for the whole macro is 80 um2 a bit.

The tile's layout is shown in "Tile layout".

## Guaranteed critical charge

We guarantee a critical charge of at least 8 fC at every corner, with a 500 ps strike at 0.6 V, on the extracted tile, awake and in sleep. These are own sign-off rows of the critical-charge bench: qcrit_guaranteed with the cells' rail on vdd, and qcrit_sleep with the pull-up sources at 0.389 V, the lowest level at which the rail settled in sleep before the array was drawn (ff 70 C, 0.6 V, sleep_hold bench), while the n-wells and bitlines stay at 0.6 V. The drawn array's rail now settles at 0.410 V or higher at every corner (sleep_hold, CI run), so 0.389 V lies below it.

| Corner | Awake (fC) | In sleep, vcell 0.389 V (fC) |
|---|---|---|
| tt, 25 C | 17.95 | 11.15 |
| ss, 0 C | 18.93 | 12.44 |
| ff, 70 C | 17.63 | 10.42 |
| sf, 70 C | 16.50 | 10.77 |
| fs, 0 C | 19.73 | 11.54 |

Run: `signoff sim signoff/botkeep.toml qcrit --corner tt,ss,ff,sf,fs --samples 0` on 980e7cb, extracted tile drawn with its vcell line.

- Awake, the weakest corner holds 16.50 fC (sf), twice the guarantee. In sleep it holds 10.42 fC (ff), 2.4 fC above it. Every corner runs at the lowest rail, so at corners whose rail settles higher the figure understates their own.
- At fs and 70 C the same bias gives 12.24 fC (run on 9540705).
- While the ring's dummy latches drew on the cells' rail, it settled down to 0.352 V at fs 70 C, below the row's 0.389 V. The dummies now draw nothing from it and the headers are 0.9 um long, and the lowest settled rail is 0.410 V (sf, 0.6 V, sleep_hold on the extracted array, CI run), so the row's rail is below every settled level (note "Cells lost in sleep at fs 70 C under mismatch").
- The cell drawn without its MIM falls below 8 fC at all five corners (4.79 to 7.12 fC), so the row fails for a cell whose capacitor is missing, which the specification's 2.0 fC row cannot see. The sign-off plants this as a fault and checks that the row fails.
- With only the MIM device removed from the extraction and its plates' wiring kept, ff and fs still hold 8.86 and 8.09 fC. The guarantee has 0.9 fC of margin over a cell drawn without its MIM at ff.

## Model

The macro has a real-number SystemVerilog model, module botkeep in model/botkeep.sv, for an integrator's simulation. Its ports are the macro's, sleep included, with the supply as a real input and the standby current, the write time and the latched sleep (asleep) as outputs. It reports an access within the wake-up time with $error and makes q and the addressed word unknown, and it drives q unknown from the read edge plus the clock-to-read-clock delay until the access time on reads of zeros onto a low q, where the transistors can glitch. At each corner the command bench `model` simulates the blocks alone with their loads, writes the model's parameter file from them, and compares the model's read in Icarus with a whole-macro read on transistors from the same written state. model/README.md gives the equations.

| Corner | Model access | Transistor access | Error | Model write | Model standby a bit |
|---|---|---|---|---|---|
| tt, 0.65 V, 25 C | 23.85 ns | 24.61 ns | 3.07% | 19.25 ns | 4.52 pA |
| ss, 0.6 V, 0 C | 138.40 ns | 142.39 ns | 2.80% | 101.28 ns | 4.68 pA |
| ff, 0.75 V, 70 C | 6.62 ns | 6.83 ns | 3.00% | 6.18 ns | 218.14 pA |
| sf, 0.6 V, 70 C | 31.70 ns | 32.18 ns | 1.46% | 28.66 ns | 55.40 pA |
| fs, 0.6 V, 0 C | 92.66 ns | 93.40 ns | 0.80% | 91.61 ns | 12.97 pA |

- Every figure comes from the CI run, with the whole macro on the extracted array. The specification holds the model within 15% of the transistors, and the worst corner is tt at 3.07%. The read at sf 70 C fell from 136.5 to 32.2 ns on the transistors when the output keeper stopped fighting the pull-up there. The model's column run takes the wire of the array's most loaded bitlines from the same netlist, so it carries the drawn loads but not their coupling.
- The transistor access here is the model bench's own whole-macro read of two words, so it is not the read-access row's figure (142.34 ns at ss), though the two agree within 0.06 ns there.
- The model's standby at ff is 218.14 pA a bit, the worse of clk parked low and high, against 189.4 pA with clk parked from the standby bench on the whole macro, whose ring of dummy cells the model's decks leave out. Its decks hold the periphery alone and one header, one follower and their 32 cells from the settled rail, times eight (model/README.md). We have not split the difference.
- The model's write time at ss is 101.28 ns against 113.56 ns from the write bench on the whole macro, 10.8% lower. Its column deck replays the wordline edge sampled in the control and decoder deck. No row holds the model's write time or standby, and we have not split these differences either.

## Runs

Every datasheet run is `signoff sim` with `-j 3 --samples 0` and its own `--out` folder under build/datasheet/, whose spec/values.csv and spec/table.md hold the figures. `make plots` reads those files and writes the PNG files here. The critical-charge lines ran again after the tile was drawn with its vcell line, on commits 17f2ff1 (the three make targets) and 9540705 (the time-constant and supply sweeps), and the standby line on 9540705, with the cell rail; their plots were drawn from those runs with the plot script's own functions. The two read lines ran on commit 32d51b8, before the cell rail, and their plot was not redrawn. The CPU time of each command below is the user time of the first pass on c5621ef, before the qcrit row in sleep, which the same commands now also run.

| Target | Command | Folder | CPU time |
|---|---|---|---|
| make qcrit-with-mim | `signoff sim signoff/botkeep.toml qcrit --corner tt,ss,ff,sf,fs` | qcrit_with_mim | 2.4 min |
| make qcrit-without-mim | `signoff sim build/datasheet/without_mim.toml qcrit --corner tt,ss,ff,sf,fs` | qcrit_without_mim | 2.0 min |
| make qcrit-drawn-without-mim | `signoff sim signoff/botkeep.toml qcrit --corner tt,ss,ff,sf,fs` in a patched copy | qcrit_drawn_without_mim | not timed |
| make datasheet-runs | `signoff sim signoff/botkeep.toml qcrit --corner tt --at tau=250e-12,500e-12,750e-12` | qcrit_tau | 1.4 min |
| make datasheet-runs | `signoff sim signoff/botkeep.toml qcrit --corner tt --at vdd=0.5,0.55,0.6,0.65,0.7,0.75` | qcrit_supply | 2.7 min |
| make datasheet-runs | `signoff sim signoff/botkeep.toml read --corner ss --at vdd=0.6,0.65,0.7,0.75` | read_supply | not timed |
| make datasheet-runs | `signoff sim signoff/botkeep.toml read --corner ss --at vdd=0.55` | read_supply_low | not timed |
| make datasheet-runs | `signoff sim signoff/botkeep.toml standby --corner ff --at temp=0,25,50,70` | standby_temperature | not timed |

- signoff passes a parameter given with --at to a command bench as SIGNOFF_<PARAMETER>, so tau reaches the critical-charge tool as SIGNOFF_TAU. Without it the tool keeps its 500 ps.
- The configuration without the MIM is written into build/datasheet/ by the make target. It includes the locked corners and rows and lists the copy as the tile's schematic, so signoff labels those figures "schematic" although they come from the extraction.
- signoff voids a run on any failed measure and then leaves the whole row of a sweep without values, so the read at 0.55 V runs in its own folder. Its log holds the bit errors.
- The critical-charge rows read "500 ps pulse" in signoff's own table whatever the time constant. The run folder's name and the deck's title line give the real one.
