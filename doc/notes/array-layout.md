# Design rule errors in the first array layout

## What we saw
Magic's full rules found 11,352 errors in the first array, all in wiring that the array script adds to the cells:
- via2.4a (metal2 overlap of via2), via3.5 (metal3 overlap of via3) and met3.4 (metal3 overlap of via2) at every stack that joins a cell's metal1 line to its metal4 strap.
- met2.5 (metal2 overlap of via1) at the top of the asleep line, where it meets the last header's gate.

## Cause
- via2 and via3 sit one on the other at the strap. The metal2 riser and the metal3 pad were cut flush with via3's 0.32 um square, so neither metal reached past its via by the overlap that the rules ask for in either direction.
- The asleep line ended 0.02 um above its via1.

## Fix
- Each riser runs 0.185 um past the centres of its vias, and each metal3 pad is 0.34 um tall and starts 0.2 um left of its via. The pads still keep 1.34 um from every MIM (capm.11).
- The asleep line runs 0.17 um past its last via.

The array then had no error in Magic's full rules nor in the kit's KLayout deck, and LVS matched (Layout, section Array).
