# Data latch lost its state at fs 0 C

## What we saw
In the write bench at fs, 0 C and 0.6 V the column data latch followed d when d changed 60 ns after the rising edge, with pchb already high. The write drivers swapped bitlines in mid-cycle, and the written cell flipped back.

## Cause
The input edge coupled through the closed pass gate and moved the latch node by about 0.1 V. The feedback PMOS, pfet_01v8 at 0.42 x 1 um, gives about 8 pA at 0 C, so it could not restore the node. The pass gate's subthreshold leakage then discharged the node.

## Fix
Every latch feedback PMOS and the output keeper PMOS are now pfet_01v8_lvt at 0.42 x 3 um. This gives about 20 nA at ss 0 C, still far below the 0.9 uA of the pass gate, and leaks about 0.1 nA where it is off in standby.

## Second failure, under mismatch
With three mismatch samples at fs the data latch still flipped in some columns. The first inverter after the pass gate had an lvt PMOS at 0.42 x 0.35 um against an lvt NMOS at 0.42 x 0.25 um. At fs the PMOS is about fifteen times stronger, so the trip point sat within 40 mV of vact. The 40 mV coupled from the input edge started the flip, and the feedback could not stop it. The first inverter of every input latch now has a PMOS at 0.42 x 1 um and an NMOS at 0.84 um, and so has the sleep inverter of the ce latch.

## Third failure, under mismatch
With the balanced inverters one data latch of sample 1 at fs still flipped about 180 ns after d rose. The closed pass gate's PMOS has its gate on pchb, which is on vact, while d comes from vdd. With vact 10 to 20 mV below vdd that lvt PMOS is slightly on, and its current beat the weak feedback NMOS. The feedback of every input latch is now clocked by pchb and pch. It is off while the latch is transparent, so it no longer fights the pass gate and can use normal lvt devices that hold the node firmly once the latch is closed.

## Fourth failure, and the fix at the cause
The clocked feedback alone did not stop it: sample 1 at fs still flipped one data latch 20 ns after d rose. The cause is the level and not the feedback. pchb rises only to vact, while d came straight from vdd, so the closed pass PMOS saw its gate below its source. Every input latch on vact (data, address, we) now buffers its input with an inverter on vact, so the pass gate never sees a level above its gate. The ce latch stays on vdd and takes its pass PMOS gate from a vdd inverter of pch.
