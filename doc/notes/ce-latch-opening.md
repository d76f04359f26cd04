# An idle cycle wrote at ss: the ce latch opened too slowly

## What we saw
With the sleep gate added to the ce latch, the pattern bench at ss (0.6 V, 0 C, `signoff sim signoff/botkeep.toml pattern --corner ss`, schematic) counted 40 bit errors. Word 3, which two idle cycles ask to overwrite with ce low and we high, read back as 0x0000, the data of the second idle cycle, both right after the idle cycles and in the final read-back. q then carried the wrong word through the idle windows that followed. tt and fs were clean.

## Cause
ce_enable = NOR(pchb, clk, sleep_node) rises through three PMOS in series, two of them lvt devices of 0.42 x 2 um, and it drove the 1 x 3 um PMOS of the ce_pass_bar inverter. At ss 0 C that stack could not lift about 35 fF within the 500 ns low phase, so the ce latch never opened in the idle cycle's low phase and kept ce high from the read before it. The we latch, address latches and data latch opened as usual, so the edge wrote the idle cycle's data.

## Fix
- The clk and sleep PMOS of the stack are 0.84 um wide, which doubles its current and keeps both of them long for leakage.
- The ce_pass_bar inverter's PMOS is 0.42 x 0.5 um. It is off only while the latch is open, which never happens in sleep now, so it no longer needs the 3 um length that held its leakage down in the old standby.
- The ce pass PMOS became 1 um long, because in sleep ce may be driven high against a low ce_node.

The pattern bench at ss then counted 0 bit errors. The same change strengthened asleep's pull-up (4 x 0.5 um lvt) and the vact drain (2 x 0.25 um lvt), so vact drains to 65 uV within the wake bench's 8 us sleep at ss, where the first cut left 57 to 116 mV after 7 to 8 us.
