# Tile and array layout

The 4 x 3 tile and the 16 x 16 array, each in its ring of dummy cells, are drawn by short Magic Tcl scripts, layout/botkeep_tile.tcl and layout/botkeep_array.tcl, from the kit's device generators under the ordinary logic rules. Both source layout/botkeep_cell.tcl, which draws the cell and its dummy variant and holds the helpers that place and label them. `make layout` runs both in batch, checks each with Magic's full rules and writes build/layout/botkeep_tile.gds and build/layout/botkeep_array.gds. `make picture` renders doc/tile.png and doc/array.png from them. Neither the GDS nor the extraction is committed.

![The tile as drawn: 4 x 3 cells inside the dummy ring](tile.png)

## Bit cell

The cell is 6.7 um wide and 4.9 um tall (32.8 um2), the pitch that the floorplan assumes. Its devices are the schematic cell's, each drawn by its generator without a guard ring and with its contacts on local interconnect only.

| Device | Size (um) | Place |
|---|---|---|
| xaccess_q, xaccess_qb | nfet_01v8_lvt 1.68 / 0.25 | at the cell's left and right edges, gate contact at the bottom |
| xpull_down_q, xpull_down_qb | nfet_01v8 0.42 / 0.5 | inside the access devices |
| xpull_up_q, xpull_up_qb | pfet_01v8_lvt 0.42 / 2 | in an nwell band across the top of the cell |
| xread_data, xread_access | nfet_01v8_lvt 1.26 / 0.25 | on the axis, sharing their middle contact |
| xcouple | cap_mim_m3_1 2 / 2 | over the q half |

- The q half lies left of the vertical axis and the qb half mirrors it device for device. Each pull-up gate joins its pull-down gate by a poly strip.
- The cross-coupling wires run on metal1 at two heights so that they can pass each other. That is the one place where the halves differ.
- Every cell carries its MIM in the same orientation. The bottom plate (metal3) is on q. The top plate (metal4) reaches qb through a via3 on a metal3 pad on the qb side, kept 1.34 um from the capacitor as capm.11 asks. The plates stay clear of rbl.

### Rails and taps

Three metal1 lines run across the full width of the cell, so they join from cell to cell along a row.

| Line | Height in the cell (um) | Width (um) | Carries |
|---|---|---|---|
| vss | -0.16 to 0.16, the bottom edge | 0.32 | NMOS sources, two substrate taps |
| vcell | 3.29 to 3.61, over the pull-ups | 0.32 | the two pull-up sources, joined on the axis in local interconnect |
| vdd | 4.0 to 4.31 | 0.31 | the nwell tap on the axis, so the pull-up bodies |

- Both upper lines fit inside the nwell band (2.74 to 4.54 um), with 0.23 um to the upper cross-coupling wire, 0.39 um between them and 0.43 um to the next row's vss line. The cell keeps its 4.9 um height and every cell keeps its own nwell tap, so the tile and array need no tap cells.
- The pull-up sources and the nwell tap were one strip of local interconnect before. The strip is now cut between them, and each reaches its own line through one contact.

| Layer | Carries |
|---|---|
| li1 | storage nodes, gate strips, device terminals, the dummy's ties |
| metal1 | vss, vcell and vdd lines, wwl and rwl, the cross-coupling wires |
| metal2 | bl, rbl and blb, running up the cell, and the supply straps of the dummy columns |
| metal3 | the MIM's bottom plate |
| metal4 | the MIM's top plate |

### Dummy variant

The ring is drawn from botkeep_dummy, which the script draws by the same procedure as the cell, so its devices, MIM, rails and taps are the cell's.

- It has no wordline pads and no bitline pads. Nothing of it lies on the tracks of wwl and rwl (metal1) or of bl, rbl and blb (metal2), so real lines can cross it.
- The gate contact and the bitline terminal of each access device are joined in local interconnect and tied to the vss line through one contact. The read access device's gate and rbl terminal are tied the same way.
- The local interconnect from each storage node stops short of its pull-up's drain. The pull-up sources keep their contact to the vcell line.
- Its latch is therefore unpowered and draws nothing from the cells' rail: q and qb sit at vss through the pull-downs and access devices, and each pull-up drain follows vcell through its pull-up. The tile and array schematics take it as botkeep_dummy (spice/botkeep_dummy.sp) with wwl, rwl, bl, blb and rbl on vss.

## Tile

Rows run upwards and columns to the right. The core holds rows 0 to 3 and columns 0 to 2, and the struck cell is row 1, column 1. The dummy ring takes rows -1 and 4 and columns -1 and 3, as in the tile schematic.

- Core wordlines and bitlines run over the core only, at minimum width between the cells' pads. The wire loads below are a cell's share of these lines.
- Each dummy column carries three metal2 straps that join every row's lines: vss (1.17 um left of the column's axis), vcell (0.3 um left) and vdd (0.6 um right).
- Every port is labelled on metal in the top cell (vss, vcell and vdd on the left column's straps), and so is every storage node (q_R_C and qb_R_C in the core, dummy_q_R_C and dummy_qb_R_C in the ring, with m for a minus sign). The extracted netlist keeps these names, and the critical-charge tool finds each latch there.

## Checks

Run: `signoff run signoff/botkeep_tile.toml` in the CI run of b941390 (extracted tile, capacitance only), SIGNOFF PASS.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS | 270 devices and 22 ports match |
| PEX | 324.9 fF of wiring |
| Layout fault, the via3 from qb to the top plate left out | caught by LVS, every top plate floats |
| Critical charge, five corners | met, worst 16.50 fC at sf |

`make layout` also counts Magic's errors and fails on any. It counted none.

## Extracted capacitance

Run: `python3 -m botkeep.wire_loads build/signoff/botkeep_tile/netlists/botkeep_tile.spice` on the netlist that `signoff run signoff/botkeep_tile.toml` extracted from the redrawn cell (extracted tile). Each figure is wire capacitance with coupling to every other net included. The MIM itself (about 9.2 fF) is a device and is not counted.

| Net | Extracted (fF) | Estimate before the layout (fF) |
|---|---|---|
| wwl, a cell | 1.832 | 0.42 |
| rwl, a cell | 1.448 | 0.42 |
| bl, a cell | 1.302 | 0.54 |
| blb, a cell | 1.234 | 0.54 |
| rbl, a cell | 1.018 | 0.54 |
| q of the struck cell | 4.330 | |
| qb of the struck cell | 3.886 | |

A line's figure is the largest of the tile's lines of that kind. The outer columns lie next to the dummy columns' supply straps and carry a little more. q and qb couple to each other by 1.40 fF of wiring beside the MIM. The array netlist takes the loads of the cell before its vcell line (1.833, 1.451, 1.292, 1.224 and 0.993 fF) in place of the estimate. The redrawn cell's are within 2.5% of them, rbl's being the largest change, so the macro's benches were not rerun for it.

## Critical charge

Extracted tile: `signoff run signoff/botkeep_tile.toml`. Schematic tile: `signoff sim signoff/botkeep.toml qcrit --corner X --schematic --samples 0`. Both at 0.6 V with a 500 ps pulse, in fC.

| Corner | Extracted tile | Schematic tile | Extracted over schematic |
|---|---|---|---|
| tt | 17.95 | 14.26 | 1.26 |
| ss | 18.93 | 15.07 | 1.26 |
| ff | 17.63 | 14.05 | 1.25 |
| sf | 16.50 | 12.86 | 1.28 |
| fs | 19.73 | 16.13 | 1.22 |

The weakest case is q struck while high at every corner, on both netlists. The extracted tile holds about a quarter more charge, since the wiring adds about 4 fF to each storage node and 1.4 fF between them.

The spread under mismatch runs on the extracted tile too: in the CI run of d18a70b the macro's configuration drew 30 fixed-seed samples at tt and gave sigma over mean of 1.96% against the 10% row. It gave the same figures as the tile's configuration for the nominal tile at each corner, so its critical-charge rows do run on the extraction.

## Effect on the macro

Until the array was drawn, the macro's benches took the schematic cell with the tile's share of each line as a wire load. They now take the extracted array (section Array), with couplings under 0.1 fF grounded at both nets (note "The macro's benches on the extracted array"). The first build's figures below show what wiring did before: the first column is its control and sense blocks with the estimated loads, the second the same blocks with the tile's extracted loads, both from `signoff sim signoff/botkeep.toml BENCH --corner X --samples 0` on the schematic macro.

| Bench | Limit | First build, estimate | First build, extracted loads |
|---|---|---|---|
| read, t_access_ns at ss | at most 200 ns | 172.3 | 194.4 |
| write, t_write_ns at ss and fs | at most 200 ns | 150.2 and 150.8 | 163.9 and 158.2 |
| power, power_uw at tt | at most 1 uW | 0.992 | 1.053, missed |

The first build's power figures also carry the crowbar current of unwritten cells (design review, row 14).

## Array

The array steps the cell into 16 rows of 16 inside a ring of 68 dummy cells (rows -1 and 16, columns -1 and 16), as in the array schematic. The cells are not mirrored. Each carries its own n-well band, taps and rails, and the tile passes the full rules stepped the same way.

![The array as drawn: 16 x 16 cells, the dummy ring, the spines and the rail devices on the right](array.png)

| Port | Layer | Leaves at | Pitch |
|---|---|---|---|
| wwl0 to wwl15, rwl0 to rwl15 | metal1 | the left edge, the decoder's, across the left dummy column | 4.9 um |
| bl, rbl and blb 0 to 15 | metal2 | the bottom edge, the column slices', across the bottom dummy row | 6.7 um |
| asleep | metal2 | the bottom edge, right of the spines | |
| vdd, vss | metal3 | the left spines | |

vcell is internal and carries a plain label on its left spine.

### Floorplan and matching

- The array sits with its wordline edge against the decoder's row slices on the left and its bitline edge against the column and sense slices below, as in the plan's floorplan (Botkeep architecture, Floorplan and layout). The right edge holds the rail devices, and the top edge is free.
- Every cell of the core has a drawn cell on each side, a dummy in the ring where the core ends, so each active MIM and device sees the same neighbours in every direction. The ring's MIMs are drawn and wired like the core's.
- No cell is mirrored. Every cell, its MIM and its read stack keep one orientation, so a gradient or an angled implant moves all 256 cells alike, and q and qb of every cell sit on the same sides.
- The eight header and follower pairs are spread along the right edge, one pair for every two rows, rather than grouped in a corner. Each row's straps reach a pair within one row, and the rail's load is shared evenly along the spines.

### Supply straps

Each row's band between the MIMs carries three metal4 straps across the whole array, one for each metal1 line of the cells. The vss strap serves the next row's line. Row -2 holds only the bottom row's vss strap and row 16 only its own vcell and vdd straps.

| Strap | Height in the row (um) | Line it joins (um) | Riser right of the cell's axis (um) |
|---|---|---|---|
| vcell | 3.64 to 4.04 | 3.45 | 1.28 |
| vdd | 4.34 to 4.74 | 4.155 | 1.74 |
| vss | 5.04 to 5.66 | 4.9, the next row's | 2.2 |

- In every column of every row a stack joins each line to its strap: via1 with its own piece of the line, a metal2 riser between the bitlines, and via2 under via3 on a metal3 pad.
- Metal3 keeps 1.34 um from any MIM that it does not belong to (capm.11). Only 1.04 to 3.06 um right of a cell's axis is that far from both neighbouring capacitors, so all three pads sit there.
- Each strap lands by via3 on a metal3 spine of its net on both sides of the ring. The spines are 1.0 um wide at a 1.4 um pitch, vcell nearest the ring, then vdd, then vss.

### Rail devices

Eight header and follower pairs stand right of the right spines, one pair for every two rows, on the straps of the lower row. The header (pfet_01v8_lvt, 4 / 0.9 um) sits in its own n-well with an n-tap on vdd. The follower (nfet_01v8_lvt, 0.42 / 1 um) has its gate joined to its drain in metal1 and a substrate tap on vss. The headers' gates join the asleep line through metal1.

### Checks

Run: `signoff run signoff/botkeep_array.toml` in the CI run of b941390 (extracted array, capacitance only), SIGNOFF PASS.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS | 2932 devices and 83 ports match |
| PEX | 5099 fF of wiring |
| Area | 138.8 x 88.37 um, 12,266 um2, 47.9 um2 a bit with the ring, spines and rail devices |

The configuration's rows hold the read bench of the array (note "Array read: the drawn array's rbl against the schematic's"): 20.96 ns from rwl15 to the far zero's rbl at the sense trip, 1.87% from the schematic with its pre-layout loads. The 256 cells alone take 107.2 x 78.4 um (8,404 um2).

`signoff extract signoff/botkeep_array.toml botkeep_array` writes 2932 devices (2608 transistors and 324 MIMs) and 14,787 capacitors (13,877 on 4129805, before the dummy's pull-up drains were parted from its nodes). Wire capacitance of the last line of each kind on 4129805, coupling to every other net included:

| Net | Extracted (fF) | Tile's share of a cell, times 16 (fF) |
|---|---|---|
| wwl15 | 32.26 | 29.31 |
| rwl15 | 25.18 | 23.17 |
| bl15 | 22.23 | 20.83 |
| blb15 | 20.07 | 19.74 |
| rbl15 | 18.06 | 16.29 |
| asleep | 19.92 | |

The wordlines also cross the left dummy column and the spines, and the bitlines the bottom dummy row. The straps and risers add 0.41 to 0.46 fF to each storage node, which holds 4.79 fF on q and 4.30 fF on qb against the tile's 4.33 and 3.89 fF.
