# Sense output could not rise at ss 0 C

## What we saw
In the read bench at ss, 0 C and 0.6 V, a read of an all-ones word after an all-zeros word left every q near 0.09 V. The set path worked: its gate was at 0 V. The output pull-up was pfet_01v8 at 0.18 um, 8 um wide.

## Cause
- With q at 0.1 V, the 8 um pull-up gave only 22 nA. A device with 0.5 V across it loses most of its 66 nA rating to DIBL.
- The keeper's back NMOS, nfet_01v8 at 0.42 x 1 um, took 14 nA. In this kit nfet_01v8 gets stronger from 0.18 to 1 um of length (63 to 129 nA/um at ss 0 C), so the long keeper device was not weak.

## Fix
- The output pull-up became pfet_01v8_lvt, 1.5 um wide and 2 um long, which gives about 105 nA with little DIBL. It leaked about 0.6 nA with q low at ff 70 C. It is 3 um wide since the note "Reads of a one after a zero returned zero at sf when cold".
- The keeper's back NMOS is 8 um long.
- The set NAND's NMOS pair is 2 um wide, to drive the larger gate.

The read bench at ss then measured 178 ns of read access, with no bit errors.

## Second failure, under mismatch
With the 8 um back NMOS, a read of ones at ss in mismatch sample 1 left q high only while rclk was high. After that, q decayed to 0 within about 400 ns. q_bar carried the gates of the 0.42 x 8 um back NMOS and a 0.42 x 3 um back PMOS, about 40 fF. The forward inverter could not pull q_bar down in time, so the back NMOS stayed on and discharged q. The back NMOS is now a stack of three 0.42 x 0.5 um devices, and the forward and back PMOS are 2 um long. q_bar now carries about 12 fF, and the forward NMOS is an lvt device of 0.84 um.
