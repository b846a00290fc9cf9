# Low-pass noise in 0.1 to 10 Hz

Below 10 Hz the low-pass adds the white noise of its three resistors and the flicker noise of its op-amp to the channel output. With a DC gain of -2 the multiple-feedback stage gives the op-amp's input noise and the noise of r3, the resistor into the summing node, a noise gain of 3. The noise of r1 reaches the output at 2 and that of r2 at 1. The channel row model_noise (at most 5 pA rms referred to the input) adds this output noise to the folded front end and the inverter's white floor.

## Contributions

The figures below come from scratch .noise runs of the low-pass alone, wired as in the model's block deck (driven from vmid through 1 kOhm, 10 pF load, schematic), and are output densities in uV/rtHz.

| source | before, 1 Hz | before, 10 Hz | now, 1 Hz | now, 10 Hz |
|---|---|---|---|---|
| r3, summing-node resistor (white) | 0.77 | 0.77 | 0.39 | 0.39 |
| r1, input resistor (white) | 0.36 | 0.36 | 0.32 | 0.32 |
| r2, feedback resistor (white) | 0.26 | 0.26 | 0.22 | 0.22 |
| input pair m1 and m2 (flicker, each) | 1.11 | 0.28 | 0.36 | 0.09 |
| loads m3 and m4 (flicker, each) | 0.35 | 0.13 | 0.31 | 0.12 |
| output mirror m8 and m9 (flicker, each) | 0.27 | 0.10 | 0.07 | 0.03 |
| tail mt (flicker) | 0.22 | 0.08 | 0.23 | 0.09 |
| total | 1.93 | 1.01 | 0.92 | 0.61 |

Before the change the pair's flicker and r3 were most of the noise. At ff_hot every resistor is about 20 % larger and 100 K warmer, so the white part weighs more there, and ff_hot binds the row.

The white noise of the three resistors at the output is 4kT (4 r1 + r2 + 9 r3). With r2 = 2 r1 this is 3 times the sum r2 + r3 + r2 r3 / r1. That sum also fixes c2 for a given f0 and Q, so a quieter network needs a larger c2 in the same proportion. For a given noise the shunt capacitor c1 is smallest with r3 at two thirds of r1. The values are now 1.5, 3 and 1 MOhm against 2, 4 and 4 MOhm, which cuts the white noise power by 2.7.

The flicker noise of the weak-inversion pair falls with its gate area. A 600/20 nfet_01v8_lvt pair gives about a tenth of the flicker power of the 120/12 pair. The pfet_01v8_lvt has a third to a quarter of the nfet's flicker for the same area, but a pmos pair needs nmos loads, and a 10/20 nmos load has ten to twenty times the flicker power of the pmos load at the same current (scratch .noise runs of single devices at 1.35 uA, tt). The loads are already at the longest length the models allow (20 um). The output mirror m8 and m9 moved from 4/2 to 16/8, which keeps its gate voltage and removes most of its share.

## Loop margin

The large pair brings a large gate capacitance to the summing node. The 400/20 pair has 33 pF at 35 uS, a transit frequency near 170 kHz, and with the loop crossing at 230 kHz its charge lag took the margin to 23 degrees. The larger c2 also raised the feedback factor. A lead network of 6.8 kOhm and 180 pF now loads the summing node, which lowers the feedback factor and gives phase lead near crossover. The 600/20 pair with that network reads 61.8, 58.4 and 65.5 degrees (`loops`, tt, ss_cold, ff_hot). The low-pass loop note has the details.

## Results

Each part alone, referred to the input by the model's own gain, was taken from the block runs of the model bench at each corner (extracted TIA core, schematic elsewhere):

| corner | front end folded (pA) | inverter floor (pA) | low-pass (pA) | channel gain (mV/nA) | model_noise (pA) |
|---|---|---|---|---|---|
| tt | 3.24 | 0.31 | 1.78 | 1.328 | 3.71 |
| ss_cold | 3.34 | 0.39 | 2.12 | 1.000 | 3.98 |
| ff_hot | 4.12 | 0.43 | 2.50 | 1.128 | 4.84 |

The row holds at ff_hot with 3 % to spare. The front end alone is 4.14 pA there, which leaves the low-pass at most 2.80 pA. A further 0.1 pA from the low-pass would cost about 150 pF more of c1, c2 and lead capacitance, because every step in resistor noise scales c2 and with it the capacitance that holds the feedback factor down.

The device area of the low-pass grew from about 0.38 mm2 to 0.51 mm2:

| part | before (um2) | now (um2) |
|---|---|---|
| capacitors c1, c2 and cn | 129 000 | 347 000 |
| resistors r1, r2 and r3 | 250 000 | 137 000 |
| input pair | 2 900 | 24 000 |

## Attempts

| attempt | change | model_noise tt (pA) | ss_cold (pA) | ff_hot (pA) | other rows checked | cause of the miss |
|---|---|---|---|---|---|---|
| 1 | pair doubled from 60/12 to 120/12 (attempt 4 of the output offset note), with 2, 4 and 4 MOhm and 202 and 29 pF | 4.80 | 5.42 | 6.36 | output_offset -1.69 to +2.37 nA | flicker of the pair and white noise of r3, each about a third of the power at tt |
| 2 | 1.5, 3 and 1 MOhm with 455 pF and 75 pF, pair 400/20, m8 and m9 16/8, lead network unchanged (3.8 kOhm and 27 pF) | 3.76 | 4.07 | 4.90 | lpf_phase_margin 23.1 degrees at tt and 27.9 at ff_hot | the pair's charge lag at the 230 kHz crossover and the larger feedback factor through 75 pF |
| 3 | as 2 with pair 600/20, c1 trimmed to 439 pF, lead network 6.8 kOhm and 180 pF | 3.71 | 3.98 | 4.84 | see below | met |

The model figures are from `signoff sim signoff/fourel.toml model --corner tt,ss_cold,ff_hot`. Attempt 2 missed only the loop margin, read by `loops` at tt and ff_hot. For attempt 3 the other rows read as follows (schematic):

| row | bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| lpf_phase_margin | loops | 61.8 | 58.4 | 65.5 |
| vmid_phase_margin | loops | | 64.0 (worst) | |
| full_scale | fullscale | | -0.02 % | -0.32 % |
| dc_output | channel | +0.35 dB | -2.12 dB | -1.03 dB |
| supply_current | channel | 305 uA | | |
| model_agreement | model | 0.25 % | | |
| output_offset, 3 sigma of 30 samples | offset | -1.06 to +1.49 nA | | |

At the six crossings of the crossings record (Crossings and ambient light) `loops` reads 54.8 to 69.4 degrees for the low-pass, against 62.1 to 75.3 before, with the lowest at ff_hot_lowv_lopass (`signoff sim sweeps/crossings.toml loops`, schematic). The model bench is not part of the crossing runs, so model_noise has not been read there. The low-pass response is 498 Hz and Q 0.714 at tt (scratch .ac of the low-pass alone), as before. The planted fault with the quarter-size Miller capacitor still takes the low-pass margin below zero at every corner (scratch loop run of the low-pass alone).
