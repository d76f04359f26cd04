# vact sagged through every read at ss 0 C

## What we saw
With the clock stages shortened, the read bench at ss (0.6 V, 0 C, schematic) still took 146 ns from the clock edge to the slowest q, and the write bench 134 ns to the crossing. Waveforms of the read bench at ss showed vact 24 mV low 10 ns after the edge and about 40 mV low (0.56 V) for the next 150 ns. The read wordline rose only to vact, and the sense PMOS, whose source is vact while rbl is precharged from vdd, started 40 mV reverse biased. rbl had to fall to 0.32 V before the sense node moved.

## Cause
- An operating-point run of the header alone at ss 0 C gave 1.33 uA with 40 mV across it (pfet_01v8_lvt, 100 x 4 um). The 16 sense inverters draw a few uA of crowbar current while rbl falls, so the header could not lift vact during the read.
- The edge itself takes about 75 fC from vact (read clocks, precharge clock, wordline), 40 mV of the 1.8 pF reservoir.

## Fix
- The header is 200 x 4 um (2.7 uA at 40 mV at ss 0 C, about 14 nA of leakage at ff 70 C and 0.75 V, against 6.8 nA before).
- The reservoir is two 30 x 30 um MIMs (3.6 pF).

The read bench at ss then measured 112 ns and the write bench 96 ns at ss and 111 ns at fs. With the reservoir alone the read took 126 ns. The mismatch rows (three fixed-seed samples of the whole macro) gave 145 ns for read at ss and 145 ns for write at fs.
