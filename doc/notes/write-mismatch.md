# Write time over 200 ns under mismatch at fs 0 C

## What we saw
The project's own mismatch row runs the write bench on three fixed-seed samples of the whole macro at ss and fs. At ss every sample meets 200 ns (161 to 171 ns). At fs one sample of three took 210 ns from the clock edge to the slowest cell's crossing. The nominal fs write is 151 ns.

## Attempts
| Attempt | Change | fs nominal | fs samples |
|---|---|---|---|
| 1 | write access 1.26 um, write drivers 3 um | 244 ns | some cells did not flip (data latch lost its state) |
| 2 | write access 1.68 um, write drivers 4 um, input latches buffered on vact | 151 ns | 190 to 210 ns |
| 3 | faster end of cycle (replica, wclkb), latch inverters 0.5 um | 151 ns | 191 to 210 ns |

## Where it stands
At fs a slow access NMOS fights a fast lvt pull-up, so the weakest cell of 256 sets the figure. Wider access devices load the wordline and raise active power, which sits at 0.99 uW. The row stays in signoff/pending with its best figure. The locked write-time row at ss is met.

## After the vact drain
With the standby drain on vact added (doc/notes/vact-standby.md), the same three fs samples measured 163 to 186 ns, and the ss samples 153 to 165 ns, so the row is met and has left signoff/pending. We have not traced why the drain moved these figures, since it is off while the macro is active. The earlier figures are kept above as they were measured.

## At the cause
The review of the first build showed that the pass after the vact drain came from new mismatch draws, not from a fix (row 17). The write then shared the read's causes: two clock stages on the way to wwl, and a vact that sagged by 50 mV at the edge at ss, which slows a subthreshold access device several times. With the clock gates on clk, the wider header and the double reservoir (doc/notes/vact-sag.md), and the array's wire loads from the drawn tile, `signoff sim signoff/botkeep.toml write --corner ss,fs` (schematic) gave 105.1 ns at ss and 118.1 ns at fs nominal, and 111.6 to 170.7 ns over the three samples, against the own row's 180 ns. The one-column slice gave a mean of 127.1 ns and mean plus 3 sigma of 175.8 ns over 30 samples at fs (`signoff sim signoff/botkeep.toml slice_write --corner fs`).
