# Sizes the generators cannot draw

Magic's device generators draw cap_mim_m3_1 and cap_mim_m3_2 at most 30 um on a side and res_high_po only at widths of 0.35, 0.69, 1.41, 2.85 and 5.73 um. The TIA core was resized to these before it was drawn, and every other cell has since been resized to them in schematic: capacitors are parallel units of at most 30 um, and resistors have drawable widths with their lengths scaled to keep their values.

No device in cells/ is left outside these two rules. scripts/area.py (`make area`) reads every res_high_po, cap_mim_m3_1 and cap_mim_m3_2 instance against them and lists any that breaks them; its run on this revision lists none. Only the TIA core has been drawn, so the transistors of the other cells have not yet been checked against the generators' finger and guard-ring rules.
