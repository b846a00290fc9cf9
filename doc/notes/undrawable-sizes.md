# Sizes the generators cannot draw yet

Magic's device generators draw cap_mim_m3_1 at most 30 um on a side and res_high_po only at widths of 0.35, 0.69, 1.41, 2.85 and 5.73 um. The TIA core was resized to these before it was drawn, and the bias core, band-pass, demodulator and their op-amps were resized to them in schematic. The cells below are still schematics and keep devices that must be split or resized before they are drawn. A capacitor becomes parallel units of at most 30 um, and a resistor moves to the nearest drawable width with its length scaled to keep its value.

| cell | device | size now (um) | change when drawn |
|---|---|---|---|
| lpf | xc1a to xc1i, shunt capacitor | nine of 156.2 x 156.2 | about 243 units of 30 x 30 |
| lpf | xc2, feedback capacitor | 194 x 194 | about 42 units of 30 x 30 |
| lpf | xcn, phase-lead capacitor | 300 x 300 | about 100 units of 30 x 30 |
| opamp_lp | xcc, Miller capacitor | 80 x 80 | about seven units of 30 x 30 |

This list was made by reading every res_high_po and cap_mim_m3_1 instance in cells/ against the two rules above. No cell other than tia_core has been drawn, so the transistors of the other cells have not been checked against the generators' finger and guard-ring rules.
