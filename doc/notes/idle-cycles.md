# Idle cycles wrote and read, and a high clock leaked

## What we saw
The pattern bench runs the clock through cycles with ce low. On the first build at tt (schematic, `signoff sim signoff/botkeep.toml pattern --corner tt`) it counted 32 bit errors:

| Case | Errors |
|---|---|
| Two idle cycles with we high towards word 3, then a read of word 3 at once | 8 (word 3 read back as 0x0000, the data of the second idle cycle) |
| The same word read again after standby | 8 |
| q through ten idle cycles with we low towards word 10 | 16 (idle_output_errors) |

With clk parked high through the second 100 us standby, vact was still 0.651 V before the wake-up, where it is below 1 mV with clk parked low. The standby bench at ff measured 358.9 pA a bit with clk parked low and 837.6 pA with clk parked high. The design review of the first build had found the same case (row 16) in a rerun of the power bench with ce low and the clock running.

## Cause
- The read and write clocks were gated by ce_on, the inverse of sleep. sleep drives the header gate through one 0.42 x 1 um lvt PMOS, so it rises over several microseconds after ce falls, and each edge of a running clock still found ce_on high.
- The ce latch's clocked feedback also took sleep. When clk rose again before sleep had risen, it pulled the latch back to ce high. A probe of the control block alone at tt showed ce_node back at 0.649 V 2.5 us after ce fell, with sleep at 0 V through 60 us.
- The high-clock leakage is a separate fault (doc/notes/clock-standby-leak.md).

## Fix
- A small inverter pair on the latch node (ce_fast_bar on vdd, ce_on on vact) gives the clock gates and the latch feedback a copy of the latched ce within a few ns.
- sleep now drives only the header, the vact drain and the clamps. It still rises slowly, so vact stays up through a few idle cycles and the next access needs no wake-up.

## Second failure, at ff
With the fast copy, the pattern bench still wrote word 3 at ff (0.75 V, 70 C) during the second of two idle cycles. At ff 70 C sleep rises within about 1 us, so by the second idle edge the header was off and vact had fallen to 0.32 V. pchb then rose only to 0.32 V, pch stayed high, and the ce latch stayed transparent through the high phase. ce rose 60 ns after the edge for the next cycle, passed the open latch, and the write clock fired in mid-cycle with the idle cycle's we, address and data.

The ce latch now opens on ce_enable = NOR(pchb, clk) on vdd, and its clocked feedback takes ce_enable and its inverse, so it closes at every rising edge whatever vact does. A deck of two idle cycles (ce low, we high, another address and other data) between a read of word 3 and reads of words 9 and 3, built from the bench generator's timeline, gave 8 bit errors at ff with the old latch. With the new one it gave no wordline above 2 mV in the idle cycles and no bit errors at all five corners (schematic).
