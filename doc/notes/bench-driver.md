# Bench input buffer too slow at ss 0 C

## What we saw
At ss, 0 C and 0.6 V the bench's clk took about 250 ns to rise. ce settled at 0.2 V, so the macro never woke.

## Cause
The bench buffer used pfet_01v8 at 0.15 um (27 nA/um at ss 0 C). The ce input also drives the ce latch's pass gate and its feedback.

## Fix
The bench buffer now uses lvt devices (pfet_01v8_lvt 4 um at 0.35 um, nfet_01v8_lvt 8 um at 0.25 um). This gives edges near 10 ns at every corner on the bench's own supply.
