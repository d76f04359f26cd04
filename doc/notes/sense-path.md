# Sense output path took two gates after the sense node

## What we saw
In the read bench at ss (0.6 V, 0 C, schematic) the sense node of bit 0 crossed half vdd 24 ns after rbl did, then pull_down_gate took 28 ns more and q 16 ns after that. The set-zero path was a NAND of rclk and sensed on vact followed by an inverter into the output NMOS.

## Fix
sensed now drives the upper device of a two-NMOS output stack whose lower device is gated by rclk (both nfet_01v8_lvt 3 x 0.25 um). rclk arrives first, so the stack only waits for sensed, and q falls about 30 ns after sensed crosses. rclk low keeps a sense node that rises in an idle or write cycle away from q. The read bench at ss went from 157 to 147 ns before the vact fix (doc/notes/vact-sag.md).

## A weaker sense NMOS failed at fs
We also tried a weaker sense NMOS (nfet_01v8 at 0.42 x 0.15 um in place of nfet_01v8_lvt at 0.84 x 0.25 um) to lift the trip point. A DC sweep of the sense block with vact at vdd put the trip at 0.84 vdd at ss, but at fs the lvt PMOS's leakage beat the NMOS: with rbl at vdd the sense node sat at 0.59 V, so every read of a one would have read zero. The NMOS is back to nfet_01v8_lvt at 0.84 x 0.25 um, whose trip is 0.68 vdd at ss, 0.91 vdd at fs and 0.60 vdd at sf in the same sweep. The faster read came from the header instead.
