# Active power crept over 1 uW

## What we saw
After the input latches were buffered and the read and write paths were widened, the power bench at tt (0.65 V, 25 C, 1 MHz) measured 1.004 uW, against the 1 uW row.

## Cause
- Every lvt PMOS at 0.35 um leaks 1.3 nA/um at tt with its gate off. That length was used everywhere on vact, including the latches, predecoders and row NAND gates, which never sit on the access path.

## Fix
- lvt PMOS off the access path are now 0.5 um long. They leak 0.15 nA/um at tt and still give 0.8 uA/um at ss 0 C.

We also tried one clocked write device a column under both data-selected devices, which halves the wclk load. It saved nothing measurable (0.986 against 0.987 uW) and slowed the write at ss from 141 to 167 ns, so it was taken out.
