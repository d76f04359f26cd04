# Array read: the drawn array's rbl against the schematic's

## Design
The command bench array_read (`python3 -m botkeep.array_read`) reads the row farthest from the sense edge on the array's own ports. It writes one deck and runs it twice, once on the netlist that signoff hands it (the extracted array under `signoff run`) and once on the schematic array and cell.

- Row 15 holds zeros in the odd columns, the farthest cell (row 15, column 15) among them, and ones in the even columns. The other rows and the dummy ring hold ones. Every cell and dummy starts from an .ic on q and qb, and vcell from vdd.
- Each rbl has the macro's column block and sense block on it, vact on vdd. The column block's rbl precharge holds rbl at vdd and pch resets the sense node until 100 ns. Both let go 50 ns before rwl15's source edge.
- rwl15 is driven through the bench buffer, so its wire load counts. The other wordlines sit on vss, bl and blb on vdd, asleep low.
- The sense trip is the model bench's: the read stack and sense trip deck, sensed crossing half its supply, here with vact on vdd. It is 0.409 V at ss.

| Figure | Meaning |
|---|---|
| t_rbl_ns | rwl15 rising through half vdd to the slowest zero's rbl at the trip, extracted array |
| t_rbl_column, t_rbl_far_ns | that zero's column, and the same time for column 15 |
| t_rbl_schematic_ns | the same on the bare schematic array, which has no wire capacitance |
| t_rbl_estimate_ns | the same on the schematic array with the pre-layout wire loads that the macro's array carried before it was drawn (0.993 fF a cell on rbl, 1.451 fF on rwl) |
| t_rbl_difference_pct | the drawn array against the estimate, over the estimate's figure, unsigned |
| t_rbl_bare_difference_pct | the drawn array against the bare schematic |
| bit_errors, bit_errors_schematic, bit_errors_estimate | rbls of ones at or below the trip, and of zeros that never reach it, within the 500 ns high phase |

The maximum step is 1 ns. At the macro benches' 5 ns the schematic's figure moved by 4.5% against a fifth of the step.

## Results
Run: `signoff run signoff/botkeep_array.toml -j 2`, ss 0 C 0.6 V, on the commit that added the estimate to the bench. SIGNOFF PASS.

| Row | Limit | Result | Source |
|---|---|---|---|
| read_bitline, t_rbl_ns | at most 60 ns | 20.21 ns, column 15 | extracted array |
| read_bitline_function, bit_errors | 0 bits | 0 (0 on both schematics too) | extracted array |
| read_bitline_against_schematic | at most 10% | 1.35% (20.21 against 20.49 ns) | extracted array against the schematic with the pre-layout estimate |
| DRC, LVS, layout fault | clean, match, caught | clean, match, caught | drawn array |

The bare schematic array reads 11.38 ns, and the drawn array is 77.6% slower than it.

## A first row against the bare schematic
The row first held the drawn array against the bare schematic and missed it by 77.64% (20.21 against 11.38 ns, commit 43562ea). The bare schematic lost its wire loads when the array was drawn, since LVS refuses ideal capacitors in the schematic. The row now holds the drawn array to the schematic with the loads that the macro used before, which is the estimate that the drawing had to confirm. The bare figure is still printed.

Step check, on the first version of the bench: `signoff sim signoff/botkeep_array.toml array_read --corner ss --at max_step_divisor=1,5 -j 2`.

| Figure | 1 ns | 0.2 ns | Change |
|---|---|---|---|
| t_rbl_ns, extracted | 20.210 | 20.211 | 0.005% |
| t_rbl_schematic_ns | 11.377 | 11.356 | 0.18% |
| t_rbl_difference_pct, bare | 77.64 | 77.97 | 0.4% |

## Where the difference comes from
The schematic array carries no wire loads, so its rbl holds only device capacitance. The extraction puts 18.06 fF of wiring on every rbl. On rbl15:

| Coupled to | fF |
|---|---|
| vss | 4.29 |
| q of the column's cells | 2.69 |
| vdd | 1.87 |
| vcell | 1.78 |
| qb of the column's cells | 1.59 |
| rwl0 to rwl14 | 1.44 |
| read_mid of the column's read stacks | 1.35 |
| bl15 | 1.18 |
| blb15 | 0.93 |
| wwl lines | 0.50 |
| the dummy column's storage nodes | 0.32 |
| rwl15 | 0.10 |

- No rbl couples to another. bl and blb lie between the rbls of neighbouring columns, so the pattern of zeros and ones moves no coupling.
- Almost all of it is to nets that hold still in a read, so it loads rbl in full. rwl15, the one line that moves, couples by 0.1 fF.
- rwl15 carries 25.18 fF of wiring as well, which slows the bench buffer's edge a little.

The schematic array with the pre-layout estimate (15.9 fF on each rbl and 23.2 fF on rwl15) reads 20.49 ns, 1.35% from the extracted array. So the drawing adds nothing that the estimate did not foresee.

## Layout fault
The planted fault draws rbl15 from row 0 upwards, so it stops short of the dummy row and of its pin at the sense edge. `signoff run` catches it by LVS: the port rbl15 has no label on a drawn shape.

## Cost
The whole configuration took 107 s of CPU (1:33 on 2 cores) on c0cf9f3, of which the bench took 66 s, and 133 s (2:06 on 2 cores) with the estimate's run added. The bench's run of the extracted array held 1.61 GB.

After the tile and the array came to share their wordline and bitline procedures, the GDS was the same shape for shape, but the same bench read 20.207 ns against 20.487 ns on the schematic with the estimate, 1.37% (`signoff sim signoff/botkeep_array.toml array_read --corner ss` on b748035). We take the 0.003 ns to come from the order of the shapes in Magic's extraction.

With the dummy's pull-up drains apart from its nodes and the headers 0.9 um long, the bench read 20.958 ns on the drawn array, 11.825 ns on the bare schematic and 21.356 ns on the schematic with the estimate, 1.87% (`signoff run signoff/botkeep_array.toml` on 982181a). All three rose by 3.7 to 4.2%. In the schematic the dummies touch no line of the read, so the shorter headers are the likely cause: a copy of the bench's schematic deck run by hand outside the tool read 1.3% more with 0.9 um headers than with 1 um ones. We did not find why a header that is on moves the read, and the figure stays far inside its 60 ns and its 10%.
