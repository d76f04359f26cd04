# Model read access came out short of the transistors

## What we saw
The first model bench at tt (0.65 V, 25 C, schematic blocks) drove the column's rwl and rclk with bench drivers on vdd and took rbl from rwl at 50% with the read current at rwl = vdd. Its parameters gave 15.6 ns for a zero and 17.6 ns for a one, against 23.9 ns on the whole macro, about 26% short. The rbl capacitance also read 19.8 fF, because the figure took the test current as starting 1 ns after it did.

A second cut started the rbl equation at rwl = 90% of vact and came within 6.3% at tt, but the equation gave 2.6 ns where the column's own rbl took 3.5 ns from the same point, and at ff rbl reached the sense trip before rwl reached 90%.

## Cause
- rwl, rclk and the sense inverter sit on vact, which sits about 4 mV under vdd through a read at tt and 15 mV at ss, and their edges come from the control and decoder on vact, which are slower than the bench driver (rwl takes 4.8 ns from 50% to 90% at tt and 17 ns at ss).
- The read stack turns on with rwl, so rbl starts to move well before rwl is high and keeps slowing until it is.

## Fix
- The control and decoder block bench measures the mean of vact over the first half of the read and samples rwl, rclk and wwl after their clock edges. The column bench repeats those sampled edges on its inputs and runs its sense block on that vact.
- The read stack is swept twice at that vact level: against rbl with rwl high, and against rwl with rbl at vdd.
- The model takes t_full = C_rbl x integral of dV / I_read(V) from the trip to vdd, and lets rbl trip when the integral of I_gate(rwl(t)) / I_gate(vact) dt over the sampled rwl edge reaches t_full.
- The capacitance counts from the midpoint of the test current's 1 ns ramp.

At tt the model's rbl then takes 7.74 ns from rwl at 50%, against 7.96 ns in the column bench, and read access agrees within 4%.
