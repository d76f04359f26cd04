# The sleep gate on the ce latch leaked 57 nA with clk low

## What we saw
The first standby bench in sleep at ff (0.75 V, 70 C, `signoff sim signoff/botkeep.toml standby --corner ff`, schematic) measured 687.1 pA a bit with clk parked low, 390.5 pA with clk parked high and 563.2 pA with the clock running. The control block alone drew 91.7 nA with clk low against 15.9 nA with clk high, where the header's 14 nA is most of it.

## Cause
The ce latch's enable became ce_enable = NOR(pchb, clk, sleep_node), so that it stays closed in sleep. The new series PMOS on sleep_node was an lvt device of 0.42 x 0.35 um. In sleep its gate is at vdd, and with clk low the clk PMOS above it is on, so nothing else in the stack stops its leakage of about 57 nA at ff 70 C. A flat copy of the control block with an ammeter on every drain showed 57.2 nA through that stack into ce_enable's pull-down, and the rest through the ce pass gate, which the half-driven ce_enable left partly on.

## Fix
The sleep PMOS of ce_enable is now 0.42 x 2 um, like the clk PMOS above it, because each of them is the only off device of the stack at one clock level. The same flat copy then drew 15.1 nA with clk low and 15.2 nA with clk high, of which 13.3 nA is the header. The standby bench at ff measured 390.1 pA a bit with clk low, 390.0 pA with clk high and 412.4 pA with the clock running.
