# Low-pass area

The low-pass block is `lpf` with its op-amp `opamp_lp`. Its estimate by the project's area rule (scripts/area.py: 1.3 times the device footprints at the generators' pitch, capacitors stacked) is 0.142 mm2 against a budget of 0.15 mm2. The same rule read 0.776 mm2 for the cells before this change.

| part | kind | footprint (um2) |
|---|---|---|
| c1, 13 nfet_01v8_lvt gates of 200/20 | MOS capacitor | 56 118 |
| bias filter capacitor in opamp_lp | MOS capacitor | 926 |
| c2, 18 cap_mim_m3_1 and 17 cap_mim_m3_2 units of 30 um | MIM | 18 634 and 19 040 |
| Miller capacitor, 8 and 8 units of 30 um | MIM | 8 282 and 8 960 |
| r1, r2 and r3, eleven 575 kohm strips 0.69 um wide | resistor | 15 753 |
| op-amp resistors (bias filter, cascode gate, input, zero) | resistor | 2 752 |
| input pair, two 600/20 in four fingers | MOS | 25 206 |
| output pmos source, seven 120/6 | MOS | 6 829 |
| other transistors | MOS | 1 511 |

The MIM units stand over the gate capacitors, so the capacitor share is the largest of the three kinds, 57 044 um2 of MOS capacitors against 26 916 um2 of cap_mim_m3_1 and 28 000 um2 of cap_mim_m3_2. The block total is 1.3 x (33 546 + 18 505 + 57 044) = 141 824 um2.

Three changes made the difference. The shunt capacitor moved from MIM to gate capacitance (note Low-pass shunt capacitor as gate capacitance). The resistors moved from 2.85 um to 0.69 um strips and rose by 1.15 times, which shrank c1 and c2 by the same factor. The 180 pF phase-lead network is gone, because the new op-amp's loop no longer needs it (note Low-pass loop margin and Q). The input pair is now the second largest part, and it is held at 600/20 by its flicker noise (note Low-pass noise in 0.1 to 10 Hz).
