# The rbl keeper: an lvt keeper slowed reads at fs by 15 ns

## Design
Each sense block has a keeper on its rbl, a PMOS from vdd whose gate is the sense inverter's output (sensed). sensed is low while rbl holds a one, in precharge and in sleep, so the keeper holds rbl at vdd through a high phase of any length. A read of a zero lifts sensed and turns the keeper off.

We chose a keeper over a self-timed read that latches q. The keeper needs one device a column and no timing, and the numbers below show that a weak one both holds rbl and costs reads about 1 ns.

## What the keeper has to beat
The keeper block bench (benches/blocks/keeper.sp, bench `keeper`) holds one column on a read of a one for 200 us, with the 15 other cells holding the data that leaks most into rbl, and prints what the keeper supplies at the end, which is the column's net leak. On the chosen keeper (schematic, commit 2250c8d) that was 0.30 nA at sf 70 C 0.6 V, 0.32 nA at sf 0.75 V, 0.17 and 0.06 nA at ff 70 C (0.75 and 0.6 V) and 0.01 nA at fs 70 C. At ff and fs the off precharge PMOS supplies most of the stacks' leak by itself. At sf it supplies about 11 pA against the stacks' 0.28 nA (operating point of the devices alone at rbl 20 mV below vdd, own deck outside the project), which is why rbl fell to 0.11 V over 200 us before there was a keeper (design review, row 37).

## The lvt keeper failed at fs
The first keeper was a pfet_01v8_lvt of 0.42 x 4 um on sensed. It held rbl within 1 mV at sf, but it cost reads of a zero.

- At fs 0 C the PMOS is fast and the read stack slow. The keeper drew up to 57 nA before sensed turned it off, against 216 nA in the read stack where rbl passed 0.7 vdd (the bench with its currents probed). The sense trip sits at 0.9 vdd there, so sensed rises slowly and leaves the keeper on through most of the discharge.
- Its 1.7 um2 of gate is about half of sensed's load, and sensed drives the output pull-down directly.
- The block read of a zero (rwl to q at 50%) took 70.5 ns at fs and 67.2 ns at ss, against 55.3 and 63.0 ns with no keeper.

Longer lvt devices made it worse through their gate (74.5 ns at ss and 95.9 ns at fs for 0.42 x 20 um on sensed). Driving the keeper's gate from its own inverter off sensed_bar took the load off sensed (64.7 ns at ss) but left the fight at fs (69.9 ns). Longer keepers from that inverter gave 65.7 ns (0.42 x 8 um) and 68.8 ns (0.42 x 20 um) at fs, as their gate slowed the inverter that turns them off.

## Fix
The keeper is a standard-threshold pfet_01v8 of 0.42 x 0.5 um on sensed. At 0.6 V it runs below threshold, so it is strong where the read stacks leak (hot) and weak where reads are slow (cold), and its gate is an eighth of the lvt keeper's.

| Keeper | Block read, ss 0 C | Block read, fs 0 C | Settled rbl droop, sf 70 C 0.6 V |
|---|---|---|---|
| none | 63.0 ns | 55.3 ns | not settled (0.11 V left at 200 us, design review) |
| pfet_01v8_lvt 0.42 x 4 on sensed | 67.2 ns | 70.5 ns | 0.7 mV |
| pfet_01v8_lvt 0.42 x 4 from its own inverter | 64.7 ns | 69.9 ns | not run |
| pfet_01v8 0.42 x 0.5 on sensed (chosen) | 64.0 ns | 56.0 ns | 5.5 mV |
| two pfet_01v8 0.42 x 0.5 on sensed | 64.8 ns | 56.9 ns | 2.7 mV |

- Every figure is the keeper block bench on the schematic. The chosen keeper's row comes from commit 2250c8d, and the others from scratch copies of commit 8cf9b02 with only the keeper changed. The read is rwl at 50% to q at 50% on a column whose other cells hold the data that discharges rbl slowest.
- Over 30 fixed-seed mismatch samples of the block at sf 70 C 0.6 V (chosen keeper, scratch copy) the settled droop ran from 5.5 to 10.4 mV (sigma 1.8 mV) and no q was lost. The sense trips 240 mV below vdd at sf.
- The second device would halve the droop for another 0.9 ns at fs. We kept one.

The chosen keeper at every corner of the rows and at tt, keeper bench on commit 2250c8d, schematic, one run a corner. The read is of a zero, and the hold of a one for 200 us, after which q was right at every corner.

| Corner | Supply | Read | Keeper's largest current in the read | Read stack's largest | Leak met at the end of the hold | Settled rbl below vdd |
|---|---|---|---|---|---|---|
| ss, 0 C | 0.6 V | 63.95 ns | 0.23 nA | 466 nA | 0.011 nA | 1.37 mV |
| fs, 0 C | 0.6 V | 56.01 ns | 0.81 nA | 272 nA | 0.002 nA | 0.04 mV |
| sf, 70 C | 0.6 V | 8.11 ns | 1.88 nA | 3569 nA | 0.297 nA | 5.55 mV |
| sf, 70 C | 0.75 V | 2.50 ns | 2.40 nA | 10844 nA | 0.325 nA | 0.63 mV |
| ff, 70 C | 0.6 V | 6.65 ns | 6.83 nA | 2733 nA | 0.061 nA | 0.23 mV |
| ff, 70 C | 0.75 V | 0.17 ns | 13.8 nA | 10881 nA | 0.166 nA | 0.09 mV |
| fs, 70 C | 0.6 V | 18.55 ns | 6.04 nA | 680 nA | 0.009 nA | 0.02 mV |
| tt, 25 C | 0.65 V | 9.57 ns | 2.55 nA | 2524 nA | 0.017 nA | 0.19 mV |

At ff 0.75 V q falls as rwl passes half of vdd, so the read figure there is close to zero.

Figures of the whole macro with the keeper are in the note "An rbl holding a one droops 109 mV at sf over a 20 us high phase".
