# Low-pass output stage headroom

At 500 nA peak on the highest-gain crossing (tt, res high, cap low, 1.62 V, -40 C) the output reaches 1.48 V, 0.14 V from the rail, and the output pmos of the shared op-amp kept only 9 mV of saturation margin there. In a balanced two-stage op-amp the output pmos sits at the gate voltage of the mirror loads, so its saturation voltage equals their overdrive. Loads in strong inversion, which the offset needs, and a low saturation voltage at the output cannot both be had in that topology.

`opamp_lp` separates the two. m5 copies the loads and sits at their gate voltage, so o1 rests at the diode node as in a balanced stage, and its current is passed through an nmos mirror (m8, m9) to a pmos diode (m10). The output device m6 (six units of 40/2) mirrors m10 at six times its current, and both run in weak inversion whatever the loads do. The nmos sink m7 is biased from the tail mirror. The path from o1 to the output inverts, so the Miller capacitor from the output to o1 compensates it as usual. The whole op-amp draws ten times ib, about 30 uA at tt, against 41 uA for the shared op-amp it replaces.

| figure | value | run |
|---|---|---|
| output at 500 nA peak | 1.4795 V | scratch sat deck, highest-gain crossing |
| output pmos Vds - Vdsat | 70 mV | same |
| output pmos Vdsat | 70 mV | same |
| full_scale linearity | -0.13 % | fullscale bench, highest-gain crossing |
| lpf_phase_margin | 61.8, 58.4, 65.5 deg | loops bench at tt, ss_cold, ff_hot, with the low-noise network of doc/notes/lpf-noise.md |

The saturation margin is taken from @m...[vds] and [vdsat] of one output unit over 3 ms to 4 ms of the 500 nA run.
