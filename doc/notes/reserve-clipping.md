# Band-pass clipping on the 2 kHz interferer at ff_hot

With a 3.16 uA, 2 kHz interferer beside a 100 nA signal, the `reserve` bench reads -2.12 % at ff_hot against the 1 % stretch row. RF is 121 kOhm there and the band-pass centre falls to about 13 kHz, so the band-pass passes the interferer with a gain near 2.5 and its output reaches the rails (1.02 V below vmid, 0.89 V above). The TIA stays linear. At tt and ss_cold the error is -0.08 % and +0.29 %.

One attempt moved the centre from 18 kHz to 19.5 kHz with Q 0.85 (coupling capacitor cut from 106 pF to 89 pF). The 2 kHz gain at ff_hot fell from 1.98 to 1.65, but the in-phase gain at 20 kHz and ss_cold fell from 9.4 to 8.1, which would put the binding `dc_output` row at about -3.5 dB. The change was not kept. The band-pass centre tracks the poly RC product, which moves from 0.74 to 1.35 over the corners, and the two rows pull it in opposite directions, so a fix must narrow that spread rather than move the centre.

With the resized band-pass (95 kOhm input resistor, narrow feedback resistor), `reserve` reads +0.08, +0.42 and -1.12 % at tt, ss_cold and ff_hot, and the model's dynamic_reserve reads 0.02, 0.00 and 1.34 % (`model`), so both stretch rows are still missed at ff_hot by the same clipping (extracted TIA core, other blocks schematic).
