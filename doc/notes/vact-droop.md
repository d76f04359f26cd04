# vact drooped at each edge, and the write missed 200 ns at ss 0 C

## What we saw
With a pfet_01v8 header (0.18 um, 100 um and then 200 um wide) and a 1.8 pF reservoir, vact fell from 0.6 V to about 0.53 V at each clock edge at ss 0 C. It then took most of the cycle to recover. The wordlines rose only to vact, and the write bench measured 250 to 270 ns from the clock edge to the storage nodes crossing, against the 200 ns row.

## Cause
A short pfet_01v8 header loses most of its current to DIBL once only tens of millivolts lie across it. Its 1.6 uA rating at 0.6 V across it did not apply while it refilled the reservoir. In subthreshold, 50 mV less on the wordline cuts the access current about four times.

## Fix
- The header is now pfet_01v8_lvt at 4 um length and 100 um width. It gives 34 nA/um at ss 0 C with little DIBL, and leaks about 19 nA at ff 70 C.
- The wordline clocks (wclkb, rclkb) have their own branch from the clock NAND, so the 32 write-driver gates on wclk no longer delay the wordlines.
- The write access devices are 1.26 um wide, the write drivers 3 um, and the latch pull-downs 0.42 x 0.5 um (same area). The narrower pull-down lets the rising side start early.

The write bench at ss then measured 150 ns to the crossing and 810 ns to 0.9 vdd.
