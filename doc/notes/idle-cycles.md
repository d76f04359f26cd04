# A cycle with ce low still wrote or read

## What we saw
A rerun of the power bench at tt with ce low from 6.27 us and the clock running wrote or read on every edge to the end of the run (design review of the plan, review of the first build, row 16). sleep stalled near 0.18 V and ce_on stayed at 0.58 V.

## Cause
- The read and write clock gates took ce_on, the inverse of sleep. sleep drives the header gate (400 um2 then, 800 um2 now) through one 0.42 x 1 um lvt PMOS, so it needs several us to pass ce_on's trip point after ce falls.
- The ce latch's clocked feedback also took sleep, so a latch closing on a low ce was driven back high while sleep was still low.

## Fix
- A small inverter pair on the latch node (ce_fast_bar on vdd, ce_on on vact) gives the clock gates and the latch feedback a copy of the latched ce within a few ns.
- sleep now drives only the header, the vact drain and the clamps. It still rises slowly, so vact stays up through a few idle cycles and the next access needs no wake-up.

A bench of two idle cycles (ce low, we high, another address and other data on the inputs) between a read of word 3 and reads of words 9 and 3 gave no wordline above 2 mV in the idle cycles, q held, and no bit errors at tt, ss and fs (experiment deck built from the bench generator's timeline, schematic).

## Second failure, at ff
The pattern bench at ff (0.75 V, 70 C) still wrote word 3 during the second of two idle cycles. At ff 70 C sleep rises within about 1 us, so by the second idle edge the header was off and vact had fallen to 0.32 V. pchb then rose only to 0.32 V, pch stayed high, and the ce latch stayed transparent through the high phase. ce rose 60 ns after the edge for the next cycle, passed the open latch, and the write clock fired in mid-cycle with the idle cycle's we, address and data.

The ce latch now opens on ce_enable = NOR(pchb, clk) on vdd, and its clocked feedback takes ce_enable and its inverse. It closes at every rising edge whatever vact does. The same idle deck then gave no wordline above 2 mV in the idle cycles and no bit errors at all five corners; with the old latch it gave 8 bit errors at ff.
