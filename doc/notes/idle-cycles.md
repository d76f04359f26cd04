# Idle cycles write and read, and a high clock leaks

## What we saw
The pattern bench now runs the clock through cycles with ce low. At tt (schematic, `signoff sim signoff/botkeep.toml pattern --corner tt`) it counted 32 bit errors:

| Case | Errors |
|---|---|
| Two idle cycles with we high towards word 3, then a read of word 3 at once | 8 (word 3 read back as 0x0000, the data of the second idle cycle) |
| The same word read again after standby | 8 |
| q through ten idle cycles with we low towards word 10 | 16 (idle_output_errors) |

The run was voided as well, because the access measures of the corrupted reads found no crossing. With clk parked high through the second 100 us standby, vact was still 0.651 V before the wake-up, where it is below 1 mV with clk parked low.

The standby bench at ff (`signoff sim signoff/botkeep.toml standby --corner ff`) measured 358.9 pA a bit with clk parked low and 837.6 pA with clk parked high. The control block alone drew 7.6 nA and 129.9 nA in the two windows.

## Cause
The read and write clocks are gated by ce_on, which follows sleep, and sleep rises through a weak PMOS into the header gate over several microseconds. Each edge of a running clock still finds ce_on high, so an idle cycle writes or reads. The ce latch's hold path also takes its gate from sleep. When clk rises again before sleep has risen, the hold path pulls the latch back to ce high. A one-off probe of the control block alone at tt (not kept) showed it: with ce falling 60 ns after an edge and clk rising again 1 us later and staying high, ce_node was back at 0.649 V at 2.5 us and sleep stayed at 0 V through 60 us. With clk left low after the same edge, sleep reached 0.48 V at 2.5 us and vact was below 1 mV by 20 us.

With clk high, the clock input inverter's lvt PMOS sits on vdd and is off. The control block alone draws 122 nA more at ff 70 C than with clk low.

## Fix
The control block needs clock gates that take a fast copy of the latched ce, and a clock input that does not leak at either clk level. That change is made in the control block, not in the benches. The benches keep both cases, so the function row (run at tt) and the standby row (run at ff) fail on the current control block.
