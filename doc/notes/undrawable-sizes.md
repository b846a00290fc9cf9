# Sizes the generators cannot draw yet

Magic's device generators draw cap_mim_m3_1 at most 30 um on a side and res_high_po only at widths of 0.35, 0.69, 1.41, 2.85 and 5.73 um. The TIA core was resized to these before it was drawn. The cells below are still schematics and keep devices that must be split or resized before they are drawn. A capacitor becomes parallel units of at most 30 um, and a resistor moves to the nearest drawable width with its length scaled to keep its value.

| cell | device | size now (um) | change when drawn |
|---|---|---|---|
| bias_core | xrs, source resistor | w 2, l 240 | w 2.85, l 342 |
| bpf | xca1 to xca4, coupling capacitor | four of 115 x 115 | about 59 units of 30 x 30 |
| bpf | xcb, feedback capacitor | 58 x 58 | four units of 29 x 29 |
| demod | xcin, xcf | 32 x 32 | 30 x 30 with the difference in a small unit, or both 30 x 30 |
| opamp | xrz, nulling resistor | w 1, l 45 | w 1.41, l 63 |
| opamp | xcc, Miller capacitor | 32 x 32 | two units of 22.6 x 22.6 |
| opamp_chop | xcc, Miller capacitor | 32 x 32 | two units of 22.6 x 22.6 |

This list was made by reading every res_high_po and cap_mim_m3_1 instance in cells/ against the two rules above. No cell other than tia_core has been drawn, so their transistors have not been checked against the generators' finger and guard-ring rules.
