# Write time under mismatch on the extracted array

## What we saw
The macro's own row write_time_mismatch holds the write of three fixed-seed samples of the whole macro at ss and fs to 180 ns. On the extracted 16 x 16 array with its ring of dummy cells, fs sample 3 missed it.

| write, fs 0 C 0.6 V | Nominal | Sample 1 | Sample 2 | Sample 3 |
|---|---|---|---|---|
| clock edge to the slowest crossing | 129.87 ns | 163.23 ns | 157.86 ns | 181.92 ns |
| slowest cell, write of ones | 7_4 | 7_0 | 7_12 | 7_9 |
| restore to 0.9 vdd | 177.45 ns | 213.62 ns | 207.19 ns | 234.29 ns |

Run: `signoff sim signoff/botkeep.toml write --corner fs -j 2` on cc9e13a, extracted array with the blocks' schematics. It gives the same figures as the failed CI run.

## Where the time goes
We reran sample 3 and the nominal fs netlist from copies of their run decks with wclk, wwl7, vact and every bitline saved (the bench itself was not changed). Times are from the clock edge.

| fs | Nominal, cell 7_4 | Sample 3, cell 7_9 |
|---|---|---|
| wclk at half of vdd | 14.7 ns | 16.0 ns |
| wwl7 at half of vdd | 28.2 ns | 30.1 ns |
| wwl7 at 0.9 vdd | 34.1 ns | 35.5 ns |
| blb at half of vdd | 41.0 ns | 48.5 ns |
| q and qb cross | 129.9 ns | 181.9 ns |

- The wordline is not the cause. It reaches 0.9 vdd 35 ns after the edge in both, and vact, which it follows, sags 18 mV after the edge and is back within 4 mV of vdd 90 ns after it.
- The bitline of the slow cell falls 7.5 ns later than the nominal one, and its cell then takes 133 ns to cross against 89 ns. The driver is two slow lvt NMOS in series. We did not probe inside the cell.
- Copies of sample 3's deck with wider write drivers (drain and source areas left out, so a screen only) crossed in 135.7 ns at 6 um and 122.9 ns at 8 um, with blb at half of vdd at 39.3 and 37.6 ns. The crossing gains far more than the 9 ns the bitline gains. We read this as the weak cell's access device fighting its pull-up from a bitline that is lower and falls sooner, but we have not shown it.

## Attempt 1: write drivers 6 um
All four devices of each column's write driver (drive and select, bl and blb) go from 4 to 6 um, with their drain and source areas. Only the widths change, so each device keeps its place in the netlist and every sample draws the same mismatch as before: cell 7_9 is still the slowest of fs sample 3, and the least cell split before the write agrees within 2 uV.

| Run (extracted array) | 4 um, cc9e13a | 6 um |
|---|---|---|
| `slice_write --corner fs`, mean of 30 | 122.72 ns | 100.62 ns |
| sigma | 12.08 ns | 9.80 ns |
| mean + 3 sigma (limit 200 ns) | 158.97 ns | 130.01 ns |
| worst sample | 150.72 ns (20) | 123.01 ns (20) |
| `write --corner fs`, nominal | 129.87 ns | 106.32 ns |
| fs samples 1, 2, 3 (limit 180 ns) | 163.23, 157.86, 181.92 ns | 133.84, 126.69, 136.79 ns |
| `write --corner ss`, nominal | 112.64 ns | 113.56 ns |
| ss samples 1, 2, 3 | 128.41, 118.72, 127.41 ns | 130.30, 119.29, 126.38 ns |
| restore at fs, nominal and samples | 177.5, 213.6, 207.2, 234.3 ns | 151.5, 181.1, 174.2, 185.0 ns |
| restore at ss, nominal and samples | 648.5, 861.7, 933.3, 845.3 ns | 646.5, 853.6, 910.2, 830.4 ns |
| `read --corner ss`, nominal | 140.97 ns | 140.80 ns |
| ss samples 1, 2, 3 (limit 180 ns) | 175.34, 167.18, 157.29 ns | 175.16, 167.00, 157.14 ns |
| `standby --corner ff`, worst clock case (goal 250 pA) | 206.05 pA a bit | 207.48 pA a bit |
| `power --corner tt` (limit 1 uW) | 0.868 uW | 0.899 uW |

Every write and read above read back with no bit error. Each figure is from `signoff sim signoff/botkeep.toml BENCH --corner C`, on the extracted array with the blocks' schematics. The 4 um column was run on cc9e13a as committed, except the slice, the ss write, read, standby and power, which ran with that commit's column netlist put back in place of the 6 um one. The ss write is 0.9 ns slower at nominal and 1.9 ns in sample 1, which we take to be the wider drains on the bitlines.

## Recommendation
We keep attempt 1. The robust figure, the slice's mean plus 3 sigma at fs, falls from 159.0 to 130.0 ns, and the same three whole-macro draws at fs fall from 157.9 to 181.9 ns to 126.7 to 136.8 ns, so the pass is not a new draw. It costs 31 nW of active power at tt (0.899 uW of 1 uW) and 1.4 pA a bit of standby at ff, and moves read at ss by less than 0.2 ns. We made no second attempt. An 8 um driver gained another 13 ns in the screen of sample 3, at more power, and the 6 um driver already leaves 43 ns to the row's limit.
