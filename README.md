# Botkeep

Botkeep is a 256-bit (16 words of 16 bits) near-threshold SRAM macro for an always-on sensor chip on SKY130. It runs on a 0.6 to 0.75 V rail from 0 to 70 C and keeps frame statistics between wake-ups. Its cell is an 8T cell (a 6T latch and a two-transistor read buffer on its own read wordline and read bitline) with a cap_mim_m3_1 capacitor stacked over the cell between its two storage nodes. The capacitor couples the nodes, so a particle strike on one node has to drag the other with it, and it raises the critical charge.

Every block is a hand-written SPICE subcircuit on the kit's transistors. The array, the tile and the whole-macro benches are typed out by short scripts, which are committed beside their output. The cell, the 4 x 3 tile and the 16 x 16 array are drawn by short Magic scripts, and the macro's benches take the array's extraction.

```
        clk ce we sleep              a[3:0]                 d[15:0]
               |                        |                       |
        +--------------+        +---------------+     +-------------------+
        | botkeep_ctrl |--pchb->| botkeep_      |     | botkeep_column x16|
        | ce/we/sleep  |--wclkb>| decoder       |     | data latch,       |
        | latches, vact|--rclkb>| latches, NOR2 |     | precharge, bitline|
        | header,      |        | predecode,    |     | keepers, write    |
        | replica wl   |--wclk--|---------------|---->| drivers           |
        +--------------+        | NAND2 + NOR2  |     +-------------------+
               | vact, asleep   | wl drivers    |        bl  blb  rbl
               |                +---------------+         |    |    |
               |                  wwl[16] rwl[16]    +-------------------+
               |                        +----------->| botkeep_array     |
               |                                     | 16 x 16 bitcells  |
               |                                     | 8T + MIM q-qb     |
               |                                     +-------------------+
               |                                              rbl
               |                                     +-------------------+
               +--rclk, pch, asleep----------------->| botkeep_sense x16 |--> q[15:0]
                                                     +-------------------+
```

## Results

Run: `bash .ci/run` in a fresh clone of commit b941390 with an empty HOME, beside the locked limits (the CI run). It runs `signoff run` on the three configurations and passed, with lock passed in each. The tile's and the array's configurations end in SIGNOFF PASS. The macro's ends in SIGNOFF OPEN, because its own row tile_hold_mismatch_fs_hot is missed and stands in signoff/pending. The commits after b941390 change documents, notes, one comment in spice/botkeep_dummy.sp, the wording of signoff/pending, and one refactor of the critical-charge tool that gives the same latches on the extracted tile and passes its tests.

Sources:
- extracted tile: critical charge and the tile's hold, on the drawn 4 x 3 tile.
- extracted array: the macro's benches take the drawn 16 x 16 array with its ring of 68 dummy cells, extracted with capacitance only, its couplings under 0.1 fF grounded at both nets (`make extraction`). The control, decoder, column and sense blocks are not drawn yet and are schematics (transistors with junction areas).
- drawn array: the array's own configuration, on Magic's extraction.
- The slice (doc/slice.md) and the sense bench are schematics of one column whose lines carry the extracted array's loads.

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| Critical charge, weakest of four cases, 500 ps pulse, 0.6 V | at least 2.0 fC | 16.50 fC (16.50 to 19.73 over the five corners) | sf | extracted tile |
| Critical charge, stretch | at least 3.0 fC | 16.50 fC | sf | extracted tile |
| Critical-charge spread, 30 fixed-seed samples | at most 10% | 1.96% | tt | extracted tile |
| Guaranteed critical charge (own row, datasheet) | at least 8 fC | 16.50 fC | sf | extracted tile |
| Guaranteed critical charge in sleep, pull-up sources at 0.389 V, n-wells and bitlines at 0.6 V (own row) | at least 8 fC | 10.42 fC (10.42 to 12.44) | ff | extracted tile |
| Read access, clock edge to the last q at 50% | at most 200 ns | 142.3 ns | ss, 0.6 V, 0 C | extracted array |
| Write, clock edge to the storage nodes crossing | at most 200 ns | 113.6 ns (restore to 0.9 vdd 642.6 ns) | ss, 0.6 V, 0 C | extracted array |
| Standby leakage a bit in sleep from the settled cell rail, every q high, worst of clk parked low, parked high and running | at most 500 pA | 211.0 pA (189.1 clk low, 189.4 clk high) | ff, 0.75 V, 70 C | extracted array |
| Standby goal, every q high (own row) | at most 250 pA | 211.0 pA | ff, 0.75 V, 70 C | extracted array |
| Cell leakage at standby bias, its rail on vdd (own row) | at most 400 pA | 305.5 pA, of which the off pull-up 273 pA | ff, 0.75 V, 70 C | schematic cell |
| Average power at 1 MHz, alternating reads and writes, every write flipping its word | at most 1 uW | 0.934 uW | tt, 0.65 V, 25 C | extracted array |
| March, every word both polarities | 0 bit errors | 0 of 512 | tt | extracted array |
| Pattern with idle cycles, sleep with the clock running, parked low and parked high, a read of ones with clk parked high into sleep, and wake-ups | 0 bit errors | 0 of 432 at each corner | five corners | extracted array |
| Sense block turning q over, zero after one and one after zero, q at the end of each high and low phase (own row) | 0 bit errors | 0 of 8 at each of 20 points | five corners at 0 and 70 C, 0.6 and 0.75 V | schematic column |
| Data held in sleep, 400 us from the settled cell rail, then every word read (own rows) | 0 bit errors | 0 of 256 at each | five corners and fs 70 C, at 0.6 and 0.75 V | extracted array |
| Data held in sleep under mismatch: a checkerboard 500 us asleep, 10 us with the clock running, 40 us parked high, a wake-up, 3 samples (own rows) | 0 cells lost, 0 bit errors | 0 and 0 in each sample, least held split 0.394 V | fs, 0.6 V, 70 C | extracted array |
| Tile hold, rail at 0.339 V, 50 mV below the lowest settled level before the array was drawn, both values, 30 samples (own row) | 0 bits lost | 0 in every sample, 150 in all | five corners | extracted tile |
| The same at fs 70 C (own row) | 0 bits lost | missed: values lost in 11 of 30 samples, at most 8 of 24, pending | fs, 70 C | extracted tile |
| Wake-up, first write and read after two wakes, one from a sleep falling inside a 2 us high phase (own row) | 0 bit errors | 0 of 80 | five corners | extracted array |
| Wake-up, latched sleep falling to vact at 95% of vdd (own row) | within 2000 ns | 54.6 (ff) to 1060.3 ns (ss) | five corners | extracted array |
| Wake-up with the first edge at half the stated time (own row) | 0 bit errors | 0 of 48, first write 255.0 ns | ss | extracted array |
| Read of ones with a 200 us high phase (own rows) | 0 bit errors | 0 of 48 at each | ff and sf 70 C at 0.6 and 0.75 V, fs 70 C | extracted array |
| Retention at 0.5 V and 70 C (stretch) | 0 bit errors | 0 of 256 at each corner | five corners | extracted array |
| Model read access against the transistors | at most 15% | 3.07% at tt (23.85 against 24.61 ns), 0.80 to 3.00% at the other corners, 2.80% at ss (138.40 against 142.39 ns) | five corners | model against extracted array |
| Read access, 3 mismatch samples of the whole macro (own row) | at most 180 ns | 100.4 to 176.7 ns | ss and fs | extracted array |
| Write, 3 mismatch samples of the whole macro (own row) | at most 180 ns | 126.7 to 179.2 ns | ss and fs | extracted array |
| Slice read access, mean plus 3 sigma of 30 samples (own row) | at most 200 ns | 194.5 ns | ss (fs 128.2) | slice |
| Slice write, mean plus 3 sigma of 30 samples (own row) | at most 200 ns | 130.7 ns | fs (ss 129.2) | slice |
| Array read bitline, rwl15 at half vdd to the far zero's rbl at the sense trip (own row, array configuration) | at most 60 ns | 20.96 ns | ss | drawn array |
| The same against the schematic array with its pre-layout wire loads (own row) | within 10% | 1.87% (20.96 against 21.36 ns on the schematic; 11.83 ns on the bare schematic) | ss | drawn array |
| Tile and array DRC (KLayout and Magic's full rules), LVS, layout faults | clean, match, caught | clean; tile 270 devices and 22 ports, array 2932 devices and 83 ports match; both faults caught by LVS | | drawn tile and array |
| Planted circuit faults: MIM left out, read stack without lvt | caught | both caught: without the MIM the guaranteed row reads 4.79 fC (ss) and fails, with the slow read stack read access reads 459.2 ns (ss) and fails | ss | extracted tile, extracted array |

The macro's own rows hold the whole-macro mismatch samples 10% inside the specification's 200 ns, because new samples move them by 20 ns or more. The one-column slice (doc/slice.md) gives a figure for the weakest of 256 cells that the netlist order does not reshuffle.

- The extraction of the redrawn dummy cells reordered the array's devices, so the whole-macro samples are new draws. fs sample 2 now writes in 179.2 ns, 0.8 ns inside its 180 ns row, and ss sample 2 reads in 176.7 ns. The slice's figures, which the netlist order does not reshuffle, are 130.7 ns (write, fs) and 194.5 ns (read, ss), against 130.0 and 193.3 ns before.
- The ring's 68 dummy cells draw nothing from the cells' rail, and the eight headers are 0.9 um long, so the rail in sleep settles at 0.410 to 0.645 V over the sleep_hold runs (sf 0.6 V to tt 0.75 V at 1 us; fs 70 C, 0.6 V ends at 0.415 V after 400 us), above the 0.389 V at which the tile's sleep rows run (notes "Cells lost in sleep at fs 70 C under mismatch" and "The dummy ring lowers the cells' rail in sleep").
- With every q low the standby bench reads 264.9 pA a bit at ff, 0.75 V and 70 C (243.0 with clk parked low, 243.3 parked high), over the plan's 250 pA goal and within the specification's 500 pA, because each sense block's output pull-up leaks with q low (own run on commit 982181a, extracted array, the standby bench typed out with every q low outside the project).
- Standby leakage in sleep at ff splits into the array's eight groups (26.9 nA, one header, one follower and their 32 cells times eight), the control block alone (21.2 nA with the clock running) and the rest (5.9 nA).
- Average power rose from 0.899 to 0.934 uW with the 3 um output pull-ups and the 0.9 um headers.
- The pattern bench measured read access of 25.6 ns at tt, 147.3 ns at ss, 6.9 ns at ff, 33.2 ns at sf and 94.2 ns at fs. vact was below 1.1 mV before every wake-up.
- The wake bench printed, at the first edge after each wake, a least high node of 0.598 V (fs) to 0.650 V (tt), and 0.728 V at ff.
- In the 200 us reads of ones an rbl holding a one fell by at most 0.0028 mV over the last 20 us (sf, 0.6 V), and by 6.2 mV in all at sf, 0.6 V.
- The three whole-macro write samples at ss restore a cell to 0.9 vdd in 803.1 to 945.3 ns, before the next edge at 1 MHz (note "Write restore under mismatch with the cell rail").
- The CI run took 275.4 core-minutes of CPU on this machine against the aim of 150 for a 2-core machine, which CI prints and does not judge, and 49 minutes on 8 cores. The slice and the critical charge, which the changes of this CI run barely touched, took 1.25 to 1.36 times what they took in the run of 16e6a86 on its machine, so much of the rise is the machine (doc/notes/ci-budget.md). The new sleep_mismatch bench took 13.4 core-minutes and the sense bench 0.9. The largest run held 1998 MB against a goal of 1 GB (pending, doc/notes/run-memory.md).
- The extracted array against the schematic array, one read bench at ss with its three samples each (`make array-cost` on 9010a7a): 375.1 s of CPU against 314.2 s (19.4% more), largest run 1768 MB against 1767 MB.

## Running it

On a fresh machine, `bash .ci/run` installs what the project needs, rebuilds the generated files, runs the tests and the sign-off, and prints the pending list. In a prepared tree:

| Command | What it does |
|---|---|
| `make test` | runs the model's self-checking testbench (`make model-test`) and the project's own tests (pytest: the critical-charge tool, the tile-hold tool, the bench measurements, the model bench, the run-cost tool and the datasheet's reader) |
| `make model-test` | runs the model's self-checking testbench in Icarus Verilog |
| `make signoff` | runs `signoff run` on each configuration in signoff/ |
| `make devices` | prints the drain current a um of every device flavour and length used, at each corner |
| `make layout` | draws the tile and the 16 x 16 array in Magic, checks each with Magic's full rules and writes build/layout/botkeep_tile.gds and build/layout/botkeep_array.gds |
| `make extraction` | extracts the array through `signoff extract` and writes build/extracted/botkeep_array_reduced.spice, its couplings under 0.1 fF grounded at both nets, which the macro's benches take |
| `make picture` | renders doc/tile.png and doc/array.png from those GDS files with KLayout |
| `make check-generated` | regenerates the array, tile, slice and benches and fails if they differ from the committed ones |
| `make slice` | types out the one-column slice from the macro and the array |
| `make cell-leakage`, `make retention-benches` | type out the cell leakage bench and the deep-retention study benches from the cell netlist |
| `make retention-study` | runs the deep-retention study on a 32-cell slice at the five corners, outside CI (doc/notes/deep-retention.md) |
| `make array-cost` | runs the read bench at ss on the schematic array and on the extracted array, and prints the CPU time and memory that the extraction adds |
| `make crossings` | runs the shortest benches once at the crossings of the specification's ranges, outside CI |
| `make qcrit-with-mim`, `make qcrit-without-mim`, `make qcrit-drawn-without-mim` | critical charge of the extracted tile at the five corners, as drawn, with the MIM removed from a copy of the extraction, and drawn without its MIM, outside CI |
| `make datasheet-runs` | the datasheet's sweeps of critical charge, read access and standby leakage, outside CI |
| `make plots` | draws the datasheet's plots into doc/ from those runs (needs matplotlib) |

The project needs the sign-off command `signoff`, which is installed on the project's machines, ngspice, Magic for the layout, KLayout for its picture, the SKY130 kit under `PDK_ROOT`, Icarus Verilog 13 for the model, and Python 3 with numpy, scipy and pytest (matplotlib for the datasheet's plots only). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending. While designing, one bench at one corner runs with `signoff sim signoff/botkeep.toml BENCH --corner tt`.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | clock; the low phase precharges and opens the input latches, the high phase reads or writes |
| ce | in | chip enable, latched; a cycle with ce low is idle |
| we | in | write enable, latched |
| sleep | in | sleep, latched while clk is low; high keeps the data and powers down the periphery. The wake-up counts from the latched sleep falling, the later of sleep falling and the next falling edge of clk |
| a[3:0] | in | word address, latched |
| d[15:0] | in | write data, latched |
| q[15:0] | out | read data, held from the end of a read until the next read, through idle cycles and sleep |
| vdd, vss | supply | 0.6 to 0.75 V |

## Timing

| Parameter | Value | Condition |
|---|---|---|
| Clock | stopped to 1 MHz | the benches run 1 MHz with a 500 ns high phase; a clock may stop high or low, and the longest high phase run is 200 us (hold_one bench) |
| Setup of ce, we, sleep, a, d before the rising edge of clk | 940 ns used by the benches | inputs change 60 ns after each rising edge |
| Hold after the rising edge | 60 ns used by the benches | |
| Read access, rising edge to the last q crossing 50% | see results | q may glitch before its access time |
| Wake-up, from the latched sleep falling to the first rising edge with ce high | 2 us, stated, at the five sign-off corners; 3 us at sf, 0.6 V, 0 C | the latched sleep falls with the later of sleep falling and the next falling edge of clk; the wake bench runs it at every corner, once with sleep falling inside a 2 us high phase |

- t_wake_ns, which the wake bench prints, is this stated 2 us, the setting that the bench runs, and not a measurement. The bench places each first edge 20 ns inside it. The wake_time row holds the measured time from the latched sleep falling to vact at 95% of vdd under the stated 2 us: 54.4 ns at ff to 1053.6 ns at ss (own runs on commit 1c90796, schematic, datasheet section "Wake-up").
- At sf, 0.6 V and 0 C the lvt header of vact is at its weakest. There a first write 2 us after the latched sleep falls is lost: the wake bench found vact at 0.520 and 0.531 V at its first edges and at 95% of vdd only 2439.7 ns after the latched sleep fell, and read 48 of 80 bits wrong. The same bench with its first edges 3 us after the latched sleep fell wrote and read every bit, with vact at 95% of vdd within 2218.9 ns (own runs on commit 982181a, extracted array, `signoff sim` at sf with temp=0, the 3 us copy typed out from scripts/generate_benches.py outside the project).
- A keeper in each sense block holds a read bitline that holds a one, so a clock stopped high after a read keeps q. The hold_one bench holds clk high for 200 us on a read of ones at sf, ff and fs 70 C, and rbl fell by less than 0.01 mV over the last 20 us at each (own runs on commit 1c90796, schematic, in the note "An rbl holding a one droops 109 mV at sf over a 20 us high phase").

## Modes

| Mode | sleep | ce | What is on | Leaves it in |
|---|---|---|---|---|
| Access | 0 | 1 | everything | one cycle |
| Idle | 0 | 0 | everything, no wordline rises | the next edge |
| Sleep | 1 | any | cells' pull-ups on vcell, which falls to its settled level, output keepers on vdd, vact off and drained | the wake-up time after the latched sleep falls |

- A cycle whose latched ce is low is idle at any count and any clock rate. It neither reads nor writes, whatever we, a and d do, and q keeps the last word read. The next cycle with ce high works at full speed.
- sleep is latched while clk is low, as the other inputs are. With clk low it acts at once. With clk high it acts when clk falls, so a sleep edge never acts as a clock edge and never cuts an access short.
- With clk stopped high the macro stays in the access of that edge whatever sleep does. After a read, q keeps the word read through the stopped phase and through the sleep that starts when clk falls. The pattern bench runs this with a word of ones and clk parked high for 8 us (own runs on commit 1c90796, schematic, 0 of 432 bits wrong at each of the five corners).
- In sleep the header of vact is off and a drain NMOS empties vact within about 10 us. The array's eight headers turn off, and the cells' rail vcell falls until the pull-ups, reverse-biased by their n-wells on vdd, leak no more than the headers supply (0.41 to 0.64 V over the corners and supplies, sleep_hold bench). The ring's dummy cells draw nothing from vcell. Every wordline is low, every bitline is precharged, and the latches and q hold. clk may run, park high or park low, and ce, we, a and d are ignored.
- The wake-up counts from the later of sleep falling and the next falling edge of clk. The first rising edge with ce high may come 2 us after that at the five sign-off corners and 3 us after it at sf, 0.6 V, 0 C, and edges before it must have ce low. A sleep pin that falls inside a high phase therefore adds the rest of that phase to the wake-up.
- Data is undefined after power-up until it is written. After power-up the sleep latch may be set, so the first rising edge with ce high comes a wake-up time after clk is first low with sleep low.

## Design notes

- Rails. Every gate whose PMOS is off in sleep sits on vact, behind a pfet_01v8_lvt header (200 x 4 um) switched by the latched sleep and backed by a 3.6 pF MIM reservoir. An NMOS drains vact in sleep, so every wake-up starts from near 0 V. Gates whose output is high in sleep sit on vdd and may use lvt, since their PMOS is on there. The outputs, their keepers and the ce and sleep latches stay on vdd.
- Long lvt devices. pfet_01v8 at short lengths loses most of its current to DIBL at ss 0 C. The cell pull-ups (0.42 x 2 um), the output pull-ups and the header are long lvt devices, which keep their current with little voltage across them and leak little at ff 70 C.
- Timing order. pchb is clk OR a replica write wordline, so precharge returns and every input latch opens only after every wordline has fallen. The ce and sleep latches also need clk low, so they close at every rising edge whatever vact does.
- Clock gating. The read and write clock gates take clk directly and a fast copy of the latched ce, which a fast copy of the latched sleep forces low. In sleep the ce latch stays closed, so only the small sleep latch sees a running clock.
- Design failures met on the way and their fixes are in doc/notes/. The design review is in doc/design_review.rst.

## Model and datasheet

- model/botkeep.sv is a real-number SystemVerilog model of the macro (module botkeep), for an integrator's simulation. Its read, write and standby figures come from a parameter file that the command bench `model` writes from block simulations at each corner. model/README.md gives its equations and parameters.
- doc/datasheet.md is the datasheet. It sets the cell against the same cell without its MIM and shows the main curves.

The macro holds no synthesised logic, so no OpenROAD flow or logic fault applies. Its control, decoder and sense blocks are hand-written transistor circuits.
