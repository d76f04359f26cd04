# Written high node restored too slowly at ss 0 C

## What we saw
The write bench at ss, 0 C and 0.6 V left both storage nodes low after a write. The new low node sat near 0 V, but the new high node reached only 0.29 V by the end of the high phase and 0.41 V a cycle later. A read of the same word in the next cycle would have seen qb too low to turn on the read buffer. The cell had pfet_01v8 pull-ups at 0.20 um, first 1 um and then 3 um wide.

## Cause
- The access device is a source follower. It leaves the rising node near 0.15 to 0.3 V at ss 0 C.
- pfet_01v8 at 0.20 um gives 4.6 nA/um at |Vds| = 0.6 V. With 0.35 V across it, DIBL cuts that by about three times. A single-cell run at ss 0 C measured 4.4 nA from a 3 um device.
- The rising node carries its own capacitance plus the MIM, about 15 fF, so restoring it took several microseconds.

## Fix
The pull-ups are now pfet_01v8_lvt, 0.42 um wide and 3 um long. A long lvt channel has little DIBL, so it keeps about 46 nA/um as the node rises. A single-cell run at ss 0 C took the node to 0.46 V in 500 ns and to 0.6 V in 1 us. At ff 70 C and 0.75 V one cell leaks about 174 pA, against about 300 pA at 2 um length.

We checked the alternatives on one cell first:
- Boosting the write wordline to 0.85 V reached 0.48 V at 500 ns, at the cost of a boost circuit.
- lvt at 2 um length restored faster but leaked 297 pA a cell.

## Later change
Under mismatch at ss, a 3 um pull-up left one cell short of 0.9 vdd within the cycle, so the pull-ups are now 2 um long. The write bench at ss then measured 562 ns to 0.9 vdd on the nominal netlist, and 654 to 757 ns over three mismatch samples. The whole-macro standby leakage at ff rose to 358 pA a bit, against 500 pA.
