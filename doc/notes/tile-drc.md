# Design rule errors in the first tile layout

## What we saw
Magic's full rules found errors in the first bit cell and tile:
- poly.2 (poly spacing under 0.21 um), 0.105 um between the pull-up's bottom gate contact and the pull-down's top gate contact, and 0.065 um between the pull-up gate and the read-data gate contact on the axis.
- met1.6 (metal1 area) and via.5a (metal1 overlap of via1) at every via1 that the tile's wiring put on a cell's rail.
- Smaller enclosure and notch errors (li.3, li.5, met1.5, met2.5, via2.4a) at the taps, the bitline pads and the qb via stack.

## Cause
- The pull-up and pull-down gates of one half are one net but were two poly shapes, each with its own contact pad. The two pads were closer than the poly spacing. The pull-up's 2 um gate also reached within 0.21 um of the read-data contact pad.
- Magic judges a via against the paint of the cell that holds it. A via1 in the tile on a rail drawn inside the bit cell sees no metal1 of its own.

## Fix
- The pull-ups have no gate contact. A poly strip joins each pull-up gate to its pull-down's gate contact, so the pads are one shape and the pull-up poly now starts 0.3 um above the read-data pad.
- Each via1 that the tile puts on a rail brings its own 0.4 um piece of that rail.
- Enclosures and line ends were widened where the rules asked. The tile then had no error in Magic's full rules nor in the kit's KLayout deck.
