# Reads of a one after a zero returned zero at sf when cold

## What we saw
At sf, 0.6 V and 0 C every read of a one after a zero left q near 0.02 V through the whole high phase, so the macro read back zeros where it held ones. Reads of zeros and writes worked. The sense bench (benches/blocks/sense.sp: one column of 16 cells with its column and sense blocks, q loaded with 10 fF and a kit inverter, four reads that each turn q over) found 4 of 8 bits wrong:

| sf, 0.6 V | sf, 0.75 V |
|---|---|
| wrong at 0, 25 and 40 C, set in 335 ns at 55 C and 123 ns at 70 C | wrong at 0, 25, 40 and 55 C, set in 141 ns at 70 C |

The other four process corners set q at 0, 25, 40, 55 and 70 C at both rail ends. Runs: `signoff sim signoff/botkeep.toml sense --corner tt,ss,ff,sf,fs --at temp=0,25,40,55,70 --at vdd=0.6,0.75` on 9174a28 (schematic). The whole-macro read bench at sf, 0 C voided both its runs at 0.6 and 0.75 V, because no q crossed half of vdd on the read of ones (`signoff sim signoff/botkeep.toml read --corner sf --at temp=0 --at vdd=0.6,0.75` on 47ad10a, extracted array).

## Cause
The output keeper's back NMOS stack (three nfet_01v8 of 0.42 x 0.5 um on q_bar) held q low against the output pull-up (pfet_01v8_lvt, 1.5 x 2 um), which set q by ratio alone. In the kit's sf models at 0 C the lvt PMOS is about nine times weaker than at tt and nfet_01v8 about three times stronger. At 0.6 V with q at 0.02 V the pull-up gave 39 nA and the stack took as much, and the stack's current rises steeply with q, so q rested there. A three times wider pull-up or a stack of six still left q below 0.1 V. Our benches ran sf only at 70 C, where the pull-up won by 1.3 times and set q in 123 ns.

## Fix
- The foot of the back NMOS stack is gated by pull_up_gate instead of q_bar. pull_up_gate is low exactly while the pull-up drives q, so the keeper lets go of a low q whenever a one is set, and no ratio decides the read. In the low phase, in idle cycles and in sleep, pull_up_gate is high and the stack holds a low q as before. The change keeps every device, so no mismatch draw of the macro moves.
- With the keeper out of the way, q still rose slowly at sf 0 C (160 ns from rclk at 0.6 V, and 201.4 ns of read access in the whole macro). The pull-up is now 3 um wide, which sets q in 89 ns there. It leaks 0.34 nA more with q low at ff 70 C and 0.75 V (1.165 nA against 0.826 nA for one sense block in sleep, own deck outside the project), and nothing more with q high.

| Figure | Before | Keeper gated, 1.5 um pull-up | Keeper gated, 3 um pull-up |
|---|---|---|---|
| Sense bench, bits wrong at sf 0 C, 0.6 and 0.75 V | 4 and 4 of 8 | 0 and 0 | 0 and 0 |
| Sense bench, rclk to q rising, sf 0 C 0.6 V | never | 160.0 ns | 89.4 ns (89.7 ns at a fifth of the step) |
| Sense bench, rclk to q rising, ss 0 C 0.6 V | 77.6 ns | 70.7 ns | 49.4 ns |
| Whole-macro read access, sf 0 C 0.6 V | no value | 201.4 ns | 134.4 ns |
| Whole-macro read access, ss 0 C 0.6 V | 140.8 ns | 140.8 ns | 142.3 ns |

The wider pull-up costs standby only with q low. With every q low the standby bench (typed out with every q low outside the project, own run on 982181a, extracted array) read 264.9 pA a bit at ff, 0.75 V and 70 C, over the plan's 250 pA goal and within the specification's 500 pA; with every q high it reads 211.0 pA. With the 1.5 um pull-up the q-low figure would be about 21 pA lower, by the 0.34 nA a sense block above, but that case was not run.

The sense bench now runs every corner at 0 and 70 C and at 0.6 and 0.75 V under the row sense_turnover, and every point sets and holds q. The 3 um pull-up also passed the sense bench at 0, 25, 40, 55 and 70 C at every corner and both rail ends (50 runs, slowest set 89.4 ns at sf 0 C 0.6 V). The whole-macro runs above are `signoff sim signoff/botkeep.toml read --corner ss` and `read --corner sf --at temp=0 --at vdd=0.6,0.75` (extracted array, schematic periphery). With the gated keeper and the 1.5 um pull-up, hold_one at sf 70 C held every q through its 200 us high phase at 0.6 and 0.75 V, and standby at ff read 207.5 pA a bit as before.

At sf, 0.6 V and 0 C the wake bench still finds 48 bits wrong, because its first write after each wake-up is lost: vact reaches 95% of vdd only 2440 ns after the latched sleep falls, later than the stated 2 us (`signoff sim signoff/botkeep.toml wake --corner sf --at temp=0 --at vdd=0.6`, with the 3 um pull-up). That is the wake-up time at sf when cold, not the sense block.
