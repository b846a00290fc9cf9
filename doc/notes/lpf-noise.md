# Low-pass noise in 0.1 to 10 Hz

Below 10 Hz the low-pass adds the white noise of its three resistors and the flicker noise of its op-amp to the channel output. With a DC gain of -2 the multiple-feedback stage gives the op-amp's input noise and the noise of r3, the resistor into the summing node, a noise gain of 3. The noise of r1 reaches the output at 2 and that of r2 at 1. The channel row model_noise (at most 5 pA rms referred to the input) adds this output noise to the folded front end and the inverter's white floor.

## Contributions

The figures below are the output noise integrated over 0.1 to 10 Hz, from scratch .noise runs of the low-pass alone wired as in the model's block deck (driven from vmid through 1 kOhm, 10 pF load, real bias block, schematic). ngspice lists each transistor's share, and the resistors' share is what the transistors leave of the total.

| source | tt (uV rms) | ff_hot (uV rms) |
|---|---|---|
| resistors of the filter and the bias block | 1.85 | 2.36 |
| input pair xm1 and xm2, each | 0.81 | 0.91 |
| loads xm3 and xm4, each | 0.69 | 0.70 to 0.74 |
| bias core and vmid buffer devices, largest | 0.21 | 0.27 |
| xmb3, cascodes, tail and output stage, each | 0.15 or less | 0.20 or less |
| total | 2.42 | 2.92 |

The white noise of the three resistors at the output is 4kT (4 r1 + r2 + 9 r3). With r2 = 2 r1 this is 3 times the sum r2 + r3 + r2 r3 / r1. That sum also fixes c2 for a given f0 and Q, so a quieter network needs a larger c2 in the same proportion, and for a given noise the shunt capacitor c1 is smallest with r3 at two thirds of r1. The values are 1.725, 3.45 and 1.15 Mohm, 1.15 times the earlier 1.5, 3 and 1 Mohm, which shrank c1 and c2 by the same factor for the area budget (note Low-pass area). At ff_hot every resistor is about 20 % larger and 100 K warmer, so the white part weighs more there, and ff_hot binds the row.

The flicker noise of the weak-inversion pair falls with its gate area. A 600/20 nfet_01v8_lvt pair gives about a tenth of the flicker power of a 120/12 pair. The pfet_01v8_lvt has a third to a quarter of the nfet's flicker for the same area, but a pmos pair cannot work at vmid on 1.62 V, and nmos loads have ten to twenty times the flicker power of the pmos loads at the same current (scratch .noise runs of single devices at 1.35 uA, tt). The loads are at the longest length the models allow (20 um). The nmos cascodes and the output stage add almost nothing, since they follow the first stage's gain.

## Results

The model bench adds the low-pass's output noise, referred to the input by the model's own gain, to the front end and the inverter. The low-pass share below is the scratch total above divided by that gain.

| corner | low-pass share (pA) | channel gain (mV/nA) | model_noise (pA) | model_noise before (pA) |
|---|---|---|---|---|
| tt | 1.82 | 1.328 | 3.73 | 3.71 |
| ss_cold | 2.12 | 1.000 | 3.98 | 3.98 |
| ff_hot | 2.59 | 1.128 | 4.88 | 4.84 |

model_noise is `signoff sim signoff/fourel.toml model` at each corner (extracted TIA core, schematic elsewhere), with the model reading the gate capacitors and stacked MIM units of the new cells. The row holds at ff_hot with 2 % to spare. Raising every low-pass resistance by k adds about 3.7 (k - 1) pA2 at ff_hot, so the 1.15 used here was estimated at 0.55 pA2 of the 1.57 pA2 that was left, and the model reads 0.42 pA2 more.

## Attempts

| attempt | change | model_noise tt (pA) | ss_cold (pA) | ff_hot (pA) | cause of the miss |
|---|---|---|---|---|---|
| 1 | pair doubled from 60/12 to 120/12, with 2, 4 and 4 Mohm and 202 and 29 pF | 4.80 | 5.42 | 6.36 | flicker of the pair and white noise of r3, each about a third of the power at tt |
| 2 | 1.5, 3 and 1 Mohm with 455 pF and 75 pF, pair 400/20, lead network of 3.8 kOhm and 27 pF | 3.76 | 4.07 | 4.90 | met, but lpf_phase_margin read 23.1 degrees at tt and 27.9 at ff_hot |
| 3 | as 2 with pair 600/20, c1 439 pF, lead network 6.8 kOhm and 180 pF | 3.71 | 3.98 | 4.84 | met |
| 4 | the present cells: every resistor 1.15 times, c1 as gate capacitance, new op-amp (note Low-pass supply rejection at 100 kHz) | 3.73 | 3.98 | 4.88 | met |

The figures of attempts 1 to 3 are from the same model bench on the cells of the time.
