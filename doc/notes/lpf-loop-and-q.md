# Low-pass loop margin and Q

At high frequency the feedback capacitor c2 gives the low-pass loop a feedback factor near one, with the op-amp's 600/20 input pair and 10 pF of ADC load on out. The loop is compensated inside `opamp_lp` by a Miller capacitor of 29 pF (16 units of 30 um) from out to o1 through a 25 kohm zero resistor. It crosses between 129 kHz and 143 kHz, where the big pair's phase lag is still small.

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| lpf_phase_margin | 64.0 deg | 56.4 deg | 70.2 deg | `loops` |
| crossover | 140 kHz | 143 kHz | 129 kHz | scratch loop run |
| gain margin | 8.7 dB | 7.6 dB | 9.5 dB | scratch loop run |
| gain margin, earlier op-amp with its lead network | 7.0 dB | 6.3 dB | 7.3 dB | scratch loop run |

`loops` is `signoff sim signoff/fourel.toml loops` at each corner (extracted TIA core, schematic elsewhere). The scratch loop run is the low-pass alone behind the real bias block with a Tian probe between out and fb, read with the bench's own margin include (schematic). It gives the same phase margin as `loops` within 0.1 degree.

The zero resistor trades phase margin against gain margin, because above the zero the loop gain flattens until the output pole and the mirror pole turn it through -180 degrees near 0.8 MHz. Scratch loop runs with the present cells and 16 units:

| zero resistor | phase margin, tt / ss_cold / ff_hot | gain margin, tt / ss_cold / ff_hot |
|---|---|---|
| 20 kohm, without the inp resistor | 65.7 / 58.7 / 71.3 deg | 8.8 / 7.6 / 9.7 dB |
| 30 kohm, without the inp resistor | 75.6 / 66.9 / 82.3 deg | 5.1 / 5.0 / 5.5 dB |
| 20 kohm, with 10 kohm ahead of inp | 58.9 / 52.3 / 64.3 deg | 9.9 / 8.0 / 11.2 dB |
| 25 kohm, with 10 kohm ahead of inp | 64.0 / 56.4 / 70.3 deg | 8.7 / 7.6 / 9.5 dB |

The resistor ahead of inp (note Low-pass op-amp load on vmid during the ADC kick) takes about 6 degrees at each corner. At the seven crossings of sweeps/crossings.toml, `loops` reads 56.3 to 68.2 degrees, the lowest at tt_hot_highv_lopass, against 54.8 to 69.4 degrees at the six crossings run before (`signoff sim sweeps/crossings.toml loops`, extracted TIA core, schematic elsewhere). With a quarter of the Miller capacitor (the planted fault) the margin reads -22.5, -40.4 and -9.5 degrees (`loops` on a patched copy of the tree).

## Without a lead network

The earlier op-amp took its gate drive for the output pmos from o1 through two mirrors, and its loop needed 6.8 kohm and 180 pF from the summing node to vss to hold the feedback factor down and give phase lead near 125 kHz. Without that network it crossed at 323 kHz with -6 degrees (scratch loop run at tt). The present op-amp's output device is driven from o1 directly, so the second pole lies higher, and the loop is stable without the network. The network also raised the noise gain at 100 kHz, which would now carry vmid's ripple to out.

## Q

With 1.725, 3.45 and 1.15 Mohm, c1 of 386 pF of gate capacitance and c2 of 35 MIM units (63.6 pF), the low-pass has f0 = 506 Hz and Q = 0.714 at tt (scratch .ac of the low-pass alone, schematic; f0 where the phase is -90 degrees, Q the gain there against DC). With 36 units it read 500 Hz and Q 0.704. c1 does not follow the kit's cap corners while c2 does, so Q moves to 0.758 at ss_cold and 0.674 at ff_hot (note Low-pass shunt capacitor as gate capacitance).
