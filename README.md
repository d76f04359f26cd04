# Botkeep

Botkeep is a 256-bit (16 words of 16 bits) near-threshold SRAM macro for an always-on sensor chip on SKY130. It runs on a 0.6 to 0.75 V rail from 0 to 70 C and keeps frame statistics between wake-ups. Its cell is an 8T cell (a 6T latch and a two-transistor read buffer on its own read wordline and read bitline) with a cap_mim_m3_1 capacitor stacked over the cell between its two storage nodes. The capacitor couples the nodes, so a particle strike on one node has to drag the other with it, and it raises the critical charge.

Every block is a hand-written SPICE subcircuit on the kit's transistors. The array, the tile and the whole-macro benches are typed out by short scripts, which are committed beside their output.

```
            clk ce we                a[3:0]                 d[15:0]
               |                        |                       |
        +--------------+        +---------------+     +-------------------+
        | botkeep_ctrl |--pchb->| botkeep_      |     | botkeep_column x16|
        | ce/we latches|--wclkb>| decoder       |     | data latch,       |
        | vact header  |--rclkb>| latches, NOR2 |     | precharge, bitline|
        | clocks,      |        | predecode,    |     | keepers, write    |
        | replica wl   |--wclk--|---------------|---->| drivers           |
        +--------------+        | NAND2 + NOR2  |     +-------------------+
               | vact, sleep    | wl drivers    |        bl  blb  rbl
               |                +---------------+         |    |    |
               |                  wwl[16] rwl[16]    +-------------------+
               |                        +----------->| botkeep_array     |
               |                                     | 16 x 16 bitcells  |
               |                                     | 8T + MIM q-qb     |
               |                                     +-------------------+
               |                                              rbl
               |                                     +-------------------+
               +--rclk, pch, sleep------------------>| botkeep_sense x16 |--> q[15:0]
                                                     +-------------------+
```

## Results

All figures are from the schematic (transistors with junction areas and estimated wire loads of 0.12 fF/um on a 3.5 x 4.5 um cell pitch). Each names the run that made it. No figure comes from a layout or the model yet, because neither is built.

Run: `signoff run signoff/botkeep.toml`, whole, from `bash .ci/run` in a fresh clone of this tree (schematic). Critical charge comes from the tile schematic, not yet from an extracted tile.

| Row | Limit | Result | Where |
|---|---|---|---|
| Critical charge, weakest of four cases, 500 ps pulse, 0.6 V | at least 2.0 fC | 12.9 fC (14.3 at tt, 15.1 ss, 14.1 ff, 16.1 fs) | sf, tile schematic |
| Critical-charge spread, 30 fixed-seed samples | at most 10% | 1.7% | tt, tile schematic |
| Read access, clock edge to the last q at 50% | at most 200 ns | 172 ns | ss, 0.6 V, 0 C |
| Write, clock edge to the storage nodes crossing | at most 200 ns | 150 ns (restore to 0.9 vdd 562 ns) | ss, 0.6 V, 0 C |
| Standby leakage a bit | at most 500 pA | 357 pA | ff, 0.75 V, 70 C |
| Average power at 1 MHz, alternating reads and writes | at most 1 uW | 0.992 uW | tt, 0.65 V, 25 C |
| March, every word both polarities | 0 bit errors | 0 of 512 | tt |
| Pattern with 100 us standby before and between accesses | 0 bit errors | 0 of 176 at each of tt, ss, ff, sf, fs | five corners |
| Retention at 0.5 V and 70 C (stretch) | 0 bit errors | 0 at each of five corners | five corners |
| Model read access against the transistors | at most 15% | not built | pending |
| Read access, 3 mismatch samples (own row) | at most 200 ns | 193 to 213 ns at ss, 128 to 131 ns at fs | missed, pending |
| Write, 3 mismatch samples (own row) | at most 200 ns | 153 to 165 ns at ss, 163 to 186 ns at fs | met |

The tile is now drawn, and the table above predates it. The critical-charge rows now run on the extracted tile (16.39 fC worst, at sf), and the array's wire loads come from the tile's extraction. With those loads the schematic macro measured read access of 194.4 ns at ss and active power of 1.053 uW at tt, which misses its row. The runs are listed in the layout notes (Tile layout, Effect on the macro).

Standby leakage splits into the array (78.6 nA, from one cell in each state times 128), the control block alone (7.6 nA) and the rest of the periphery (5.1 nA), from the standby bench at ff. The pattern bench measured read access of 30 ns at tt, 180 ns at ss, 10 ns at ff, 133 ns at sf and 108 ns at fs, and a least gap of 3.8 ns (ff) from a write wordline falling to precharge returning. vact was below 1 mV before the second wake-up at every corner. One critical-charge run at tt (four cases) took 25 s on one core. The write bench at tt, 8.4 us of the whole macro, took 69 s on one core, so a 1 us cycle costs about 7 s after a netlist load of about 10 s. `bash .ci/run` in a fresh clone took 12.5 to 14 minutes on 8 cores over two runs, about 80 core-minutes each.

## Running it

On a fresh machine, `bash .ci/run` installs what the project needs, rebuilds the generated files, runs the tests and the sign-off, and prints the pending list. In a prepared tree:

| Command | What it does |
|---|---|
| `make test` | runs the project's own tests (pytest: the critical-charge tool and the bench measurements) |
| `make signoff` | runs `signoff run` on each configuration in signoff/ |
| `make devices` | prints the drain current a um of every device flavour and length used, at each corner |
| `make layout` | draws the tile in Magic, checks it with Magic's full rules and writes build/layout/botkeep_tile.gds |
| `make picture` | renders doc/tile.png from that GDS with KLayout |
| `make check-generated` | regenerates the array, tile and benches and fails if they differ from the committed ones |

The project needs the sign-off command `signoff`, which is installed on the project's machines, ngspice, Magic for the layout, KLayout for its picture, the SKY130 kit under `PDK_ROOT`, and Python 3 with numpy, scipy and pytest. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending. While designing, one bench at one corner runs with `signoff sim signoff/botkeep.toml BENCH --corner tt`.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | clock; the low phase precharges and opens the input latches, the high phase reads or writes |
| ce | in | chip enable, latched; a cycle with ce low is idle, and ce low for 40 us is standby |
| we | in | write enable, latched |
| a[3:0] | in | word address, latched |
| d[15:0] | in | write data, latched |
| q[15:0] | out | read data, held from the end of a read until the next read |
| vdd, vss | supply | 0.6 to 0.75 V |

## Timing

| Parameter | Value | Condition |
|---|---|---|
| Clock | 1 MHz, 500 ns high phase, used by every bench | a longer high phase with ce high is not characterised |
| Setup of ce, we, a, d before the rising edge of clk | 940 ns used by the benches | inputs change 60 ns after each rising edge |
| Hold after the rising edge | 60 ns used by the benches | |
| Read access, rising edge to the last q crossing 50% | see results | q may glitch before its access time |
| Idle cycles before an access at full speed | at most 2 | ce low at the rising edge, clock running |
| Standby entry | ce low for 40 us | standby leakage holds from then on |
| Wake-up | 3 us | ce high with clk low before the first rising edge |

## Modes

- A cycle whose latched ce is low is an idle cycle. It neither reads nor writes, whatever we, a and d do, and q keeps the last word read.
- After one or two idle cycles the next cycle with ce high reads or writes at full speed. The read and write clocks take a fast copy of the latched ce, while the header for vact turns off over several microseconds, so vact is still up.
- After more than two idle cycles the macro must be woken before its next access. ce rises while clk is low, and clk stays low for the wake-up time before the first rising edge. This holds from any state between three idle cycles and full standby.
- Once ce has been low for 40 us the macro is in standby. vact is off and drained, every wordline is low, every bitline is precharged, and the latches and q hold.
- In standby clk may be parked high, parked low, or keep running. Nothing on a live rail sees clk, so the leakage is the same at either level.
- Data is undefined after power-up until it is written.

## Design notes

- Rails. Every gate whose PMOS is off in standby sits on vact, behind a pfet_01v8_lvt header (100 x 4 um) switched by the latched ce and backed by a 1.8 pF MIM reservoir. A small NMOS drains vact in standby, so every wake-up starts from 0 V. Gates whose output is high in standby sit on vdd and may use lvt, since their PMOS is on there. The outputs, their keepers and the ce latch stay on vdd.
- Long lvt devices. pfet_01v8 at short lengths loses most of its current to DIBL at ss 0 C. The cell pull-ups (0.42 x 2 um), the output pull-ups and the header are long lvt devices, which keep their current with little voltage across them and leak little at ff 70 C.
- Timing order. pchb is clk OR a replica write wordline, so precharge returns and every input latch opens only after every wordline has fallen.
- Design failures met on the way and their fixes are in doc/notes/. The design review is in doc/design_review.rst.

## Not built yet

The SystemVerilog model and its bench, the datasheet and the two planted circuit faults are not built. Each stands in signoff/pending.
