# Botkeep real-number model

`botkeep` in botkeep.sv is a SystemVerilog model of the macro for an integrator's simulation. It stores 16 words of 16 bits in a word array written from clocked always blocks, and times q from block parameters that the model bench extracts at one corner. It reads them from a text file named by the plusarg `+botkeep_params=FILE`, so no electrical figure is typed into the model. It runs in Icarus Verilog 13 (`iverilog -g2012`).

## Ports

| Port | Direction | Type | Function |
|---|---|---|---|
| clk | in | logic | clock; ce, we, a and d are latched at its rising edge |
| ce | in | logic | chip enable; a cycle with ce low is idle |
| we | in | logic | write enable |
| sleep | in | logic | sleep; latched while clk is low |
| a | in | logic [3:0] | word address |
| d | in | logic [15:0] | write data |
| q | out | logic [15:0] | read data, held until the next read |
| vdd | in | real | supply in V; an access is unknown unless it is within 0.1% of the file's vdd_v |
| standby_current | out | real | the macro's supply current in sleep, in A |
| write_time | out | real | clock edge to the storage nodes crossing, in ns |
| asleep | out | logic | sleep as latched, high in sleep |

The port order up to q is the macro's. Icarus 13 carries a real port (`input real`, `output real`) between modules, so the supply and the two figures are plain real ports.

## Behaviour

- A read puts each bit on q at its own time: a one after `t_one`, a zero after `t_zero`. A word never written reads as unknown.
- A bit that reads zero while q shows zero (or is unknown) is unknown from `t_clock_to_read_clock` after the edge until `t_zero`. On the transistors the set-one gate pulls q up from rclk until the sense node rises, so q can pulse high there (every q passes half of vdd on a second read of zeros at ss). Every other bit holds its old value until it changes.
- A write stores d after `write_time`, so a read of that word sees it only from then on.
- A cycle with ce low is idle at any count and any clock rate, and q keeps the last word read. The next access runs at full speed.
- sleep is latched while clk is low. With clk parked low it acts at once, and with clk high at the next falling edge. In sleep every clock edge is ignored, whatever ce, we, a and d do, and the words and q hold.
- A rising edge with ce high must come at least `t_wake_ns` after the latched sleep falls, which is the later of sleep falling and the next falling edge of clk, as in the datasheet. Power-up counts as a fall of sleep at time 0. An earlier access is reported with `$error`, which lets the run go on, and q and the addressed word become unknown (every word if a is unknown), since the we latch and the decoder on a recovering vact may turn a read into a write. An access with the latched sleep unknown is treated alike.
- A missing file, a line that does not parse, an unknown, repeated or missing parameter, and a value that must be positive but is not, end the run with `$fatal`, which makes vvp exit with 1.

We checked which reads move q on a copy of the model bench's column deck (schematic), replaying the sampled edges of the tt and ss runs on commit 4dd3ed4 for reads of a one, a zero, the zero again, a one, the one again and a zero. It was run outside the bench. The table gives the farthest excursion of q within 450 ns of each edge.

| Read | tt, 0.65 V | ss, 0.6 V |
|---|---|---|
| zero, with q low | rises to 0.298 V | rises to 0.365 V |
| one, with q high | dips to 0.617 V | dips to 0.591 V |
| zero, with q high | 6 mV above vdd, then falls | 8 mV above vdd, then falls |
| one, with q low | 9 mV below vss, then rises | 19 mV below vss, then rises |

Only a zero read on a low q comes near the logic threshold, so only those bits go unknown in the model.

## Timing

For a bit that reads zero, rbl must discharge to the sense trip:

    t_zero = t_clock_to_read_clock_bar + t_read_wordline + t_rbl + t_sense_zero

    t_full = C_rbl * integral of dV / I_read(V), from v_sense_trip to vdd
    t_rbl:   integral of I_gate(rwl(t)) / I_gate(v_read_wordline) dt, from the start of the rwl edge, = t_full

t_full is the discharge with rwl at its full level. While rwl rises the stack carries only the share I_gate(rwl) / I_gate(v_read_wordline) of that current, so t_rbl runs from rwl at 50% along the sampled rwl edge until the accumulated time reaches t_full.

A bit that reads one does not wait for rbl. q rises through the set-one gate as soon as rclk rises:

    t_one = t_clock_to_read_clock + t_set_one

The read access is the larger of the two when the word holds both. A bit that reads zero on a low q is unknown from t_clock_to_read_clock to t_zero. The write time is

    write_time = t_clock_to_write_clock_bar + t_write_wordline + t_cell_write

and the standby current is 256 x leakage_pa_per_bit.

## Parameter file

One `name = value` a line, `#` for comments. Three tables give two numbers a line.

| Name | Unit | Block bench | Meaning |
|---|---|---|---|
| vdd_v | V | | supply of the corner |
| v_read_wordline_v | V | control and decoder | mean of vact over the first half of a read |
| t_clock_to_read_clock_ns | ns | control and decoder | clk to rclk, both at 50% |
| t_clock_to_read_clock_bar_ns | ns | control and decoder | clk to rclkb falling through 50% |
| t_read_wordline_ns | ns | control and decoder | rclkb to rwl at 50% |
| c_read_bitline_ff | fF | column | rbl charge from vdd to the trip over the swing, from a test current |
| v_sense_trip_v | V | read stack | rbl where the sense node crosses half of vact |
| t_sense_zero_ns | ns | column | rbl at the trip to q falling through 50% |
| t_set_one_ns | ns | column | rclk to q rising through 50% |
| t_clock_to_write_clock_bar_ns | ns | control and decoder | clk to wclkb falling through 50% |
| t_write_wordline_ns | ns | control and decoder | wclkb to wwl at 50% |
| t_cell_write_ns | ns | column | wwl at 50% to q and qb crossing |
| leakage_pa_per_bit | pA | standby, cells on their rail | periphery in sleep with vact drained, worse of clk parked low and high, over 256 bits, plus eight times one header, one follower and their 32 cells in sleep from the settled rail, over 256 bits |
| t_wake_ns | ns | | latched sleep falling to the first access; the wake bench's stated figure, the constant WAKE of scripts/generate_benches.py |
| read_current = V I | V, nA | read stack | selected cell against rbl, rwl at v_read_wordline_v |
| read_gate = V I | V, nA | read stack | selected cell against rwl, rbl at vdd |
| read_wordline = t V | ns, V | control and decoder | rwl after its 50% point |

## Model bench

`python3 -m botkeep.model_bench` is the command bench `model` in signoff/botkeep.toml. At each corner it runs six ngspice decks in its run folder, one after the other:

- control and decoder: botkeep_ctrl and botkeep_decoder driving one row of 16 cells, 16 column blocks and 16 sense blocks with bench loads on q, all driving the array that the macro's benches take (the extracted array under sign-off); a read, a write and a timed read;
- read stack: one column of 16 cells with its column block and sense block, swept against rbl and against rwl;
- column: the same column, its bl, blb and rbl loaded with the wire of the array's most loaded line of each kind from the array's netlist (none on a schematic array), with the sampled rwl, rclk and wwl edges and vact at its read level; a test current on rbl, a read of a one, a read of a zero and a write;
- standby: the periphery in sleep by its pin (sleep high, vact drained), clk parked low for 50 us and then high for 50 us;
- cells on their rail: one header, one follower and their 32 cells, half holding one, from the operating point in sleep (the settled rail), on a supply of their own, averaged over the second microsecond;
- whole macro: spice/botkeep.sp with the same array and benches/bench_io.sp from a written state (.ic on every cell and output keeper, uic), reads of word 3 (zeros), word 12 (ones) and word 3 again, with a 5 ns maximum step divided by max_step_divisor.

Each deck saves only the vectors that its measures read (.save), since ngspice averages a vector that was not saved as zero without an error. It then writes botkeep_params.txt, runs model/botkeep_read_tb.sv in Icarus on the same reads after writing the two words, and takes the model's access time from the last change of q after each timed edge in that run. It prints `read_error_pct`, the absolute difference as a percent of the transistors' access time, and exits with 1 on any failed simulation or garbled line.

## Results

Every figure here comes from the model against the schematic blocks and the macro on the extracted array, in the CI run: `bash .ci/run` in a fresh clone of commit b941390, with the output keeper that lets go of q while the pull-up sets it, the 3 um output pull-up and the unpowered dummy ring. The figures are the last lines of spec/model/CORNER/command.log in its run folder. tests/cases/model_params_tt.txt was written by the same bench at tt on commit 1fa1910, whose tt figures were 22.996, 23.307 and 1.33%.

| Corner | t_access_model_ns | t_access_transistors_ns | read_error_pct | t_rbl_model_ns | t_rbl_column_ns | t_write_model_ns | standby_pa_per_bit_model |
|---|---|---|---|---|---|---|---|
| tt, 0.65 V, 25 C | 23.850 | 24.605 | 3.07 | 8.000 | 8.234 | 19.250 | 4.52 |
| ss, 0.6 V, 0 C | 138.403 | 142.390 | 2.80 | 49.805 | 50.609 | 101.282 | 4.68 |
| ff, 0.75 V, 70 C | 6.622 | 6.827 | 3.00 | 2.258 | 2.532 | 6.175 | 218.14 |
| sf, 0.6 V, 70 C | 31.704 | 32.175 | 1.46 | 11.279 | 11.484 | 28.655 | 55.40 |
| fs, 0.6 V, 0 C | 92.655 | 93.403 | 0.80 | 18.784 | 19.454 | 91.608 | 12.97 |

The CI run of d18a70b, with the cells' rail and the rbl keeper on the schematic array, gave 1.64, 1.62, 0.60, 0.88 and 0.25% at the same corners; at sf its reads of a one were slow (136.5 ns on the transistors), as the output keeper then fought the pull-up. The CI run of 11390a5, before the cells' rail and the keeper, gave 1.67, 1.42, 0.61, 0.81 and 0.37%, and 408.15 pA a bit of standby at ff with the cells on vdd.

On 7f1163a the same bench gave 22.920, 23.868 and 3.97% at tt, and 136.51, 134.70 and 1.34% at ss. At tt the transistors' access fell by 0.56 ns with the sleep-pin netlists while the model's rose by 0.08 ns. We have not traced the transistors' change. On 4dd3ed4 the tt run gave the same access figures within 0.01 ns and 13.17 pA a bit of standby, which the long ce-enable PMOS of 1fa1910 brought to 9.18.

With the maximum step divided by five (`--at max_step_divisor=5`, on commit 4dd3ed4) the tt figures read 22.352, 23.176 and 3.56%. The model's access moves by 2.8% and the transistors' by 0.6%, since the control and decoder deck samples a 23 ns access on a 5 ns step, so the error grows by 2.2 points and stays well inside the specification's 15%. On commit 620c88e the ss figures moved by less than 0.3% under the same division. We have not rerun ss with it since.

The tt run on 1fa1910 took 140 s of user CPU time and 6 s of system time on one core (183 s and 5 s on 4dd3ed4), and the ss run on 4dd3ed4 154 s and 4 s (/usr/bin/time -v on the signoff command). Its largest ngspice run peaked at 1487 MB on both commits. Each deck of the tt run on 4dd3ed4 was rerun alone in its run folder under /usr/bin/time -v:

| Deck | Peak memory (MB) | User CPU (s) |
|---|---|---|
| control and decoder | 533 | 39.1 |
| read stack | 105 | 3.1 |
| column | 111 | 4.6 |
| standby | 477 | 52.8 |
| whole macro | 1487 | 80.7 |

The whole-macro read stays above 1 GB with its .save line. On the old ports it held 1548 MB without .save and 1480 MB with it, and the same deck cut to a 2 ns transient also held 1480 MB. So the memory is taken by the circuit itself, not by the saved vectors. A deck of 1000 nfet_01v8 of one size with the same header held 798 MB against 28 MB for 10, about 0.78 MB a transistor.

## Testbench

`make model-test` runs botkeep_tb.sv on tests/cases/model_params_tt.txt. The testbench checks:

- every word written and read in both polarities, and second reads of zeros and of ones;
- on each read, every bit that reads zero on a low q unknown in the middle of its window, and every bit valid at the access time and 480 ns after the edge;
- idle cycles with we, a and d moving, in runs of 1, 2, 3 and 100 at 1 MHz, 40 at 10 MHz and 3 at 20 kHz, and 100 us with ce low and clk parked low, each followed by an access at full speed;
- sleep entered with clk parked low, 16 edges with ce and we high in sleep, and sleep left with clk low;
- sleep raised 60 ns after a write edge with clk high, so that it acts at the falling edge after the write, then clk parked high with ce and we high through sleep, and sleep left with clk high, so that it acts at the next falling edge;
- the first access at exactly t_wake_ns after the latched sleep falls, and the two real outputs.

It fails on a wrong bit, on q unknown or floating outside a read's window, and on any change of q outside a read's access time. tests/test_model.py runs it again, with garbled parameter files and with planted bugs in copies of the model (among them a read window left out, one on every zero bit, one that closes late, sleep passing while clk is high in either direction, edges acting in sleep and an idle-cycle limit). tests/cases/model_wake_tb.sv makes three accesses inside the wake-up time (after power-up, after sleep left with clk low, and after sleep left with clk high, counted from the falling edge), each of which must give `$error`, an unknown q and an unknown word, and three accesses at or after the wake-up time (two of them exactly at it), which must be correct.
