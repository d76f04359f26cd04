# Model standby current read high at ss

## What we saw
The model bench's first standby deck ran 6 us, with clk low for 3 us and then high. At ss (0.6 V, 0 C) it gave 225 pA a bit, where a macro at 0 C leaks a few pA a bit (doc/crossings.md gives 6.7 pA at ss, 0 C and 0.75 V). The periphery drew 56.7 nA in the clk-low window at 2 to 3 us and 1.9 nA in the clk-high window at 5 to 6 us. At ff (0.75 V, 70 C) it gave 419.8 pA, against 386.1 pA from the standby bench on the whole macro.

## Cause
Under uic every node without an .ic starts at 0 V. At ss and 0 C the internal nodes of the periphery settle through leakage over tens of microseconds. A rerun of the same deck held each clock level for 30 us and measured the periphery at 7.5 nA at 4 to 5 us, 2.6 nA at 9 to 10 us, 1.7 nA at 19 to 20 us and 1.2 nA at 29 to 30 us. The worse of the two windows was taken, which was always the earlier one.

## Fix
Each clock level is now held for 50 us before its 1 us window, as the standby bench holds the whole macro for tens of microseconds. The model bench then gave 7.08 pA a bit at ss and 402.8 pA at ff (signoff sim signoff/botkeep.toml model --corner ss,ff --samples 0, schematic blocks). The deck takes about 20 s of the corner's run.
