# Area of the bias, band-pass and demodulator blocks

The bias block (bias_core, the vmid buffer op-amp and the passives of bias.spice), the band-pass (its op-amp and passives) and the demodulator (opamp_chop, demod_sw and the inverter passives) were resized to fit the estimate's budgets with every device drawable. The figures below are `python3 scripts/area.py` on the cells before and after, with the drawn TIA core's 18374 um2 for the channel line. Footprints are in um2 and the estimate is 1.3 times transistors, resistors and the largest of the three capacitor layers.

| block | transistors | resistors | MOS capacitors | cap_mim_m3_1 | cap_mim_m3_2 | estimate (mm2) | budget (mm2) |
|---|---|---|---|---|---|---|---|
| bias, before | 1095 | 21199 | 28642 | 7009 | 0 | 0.0662 | 0.05 |
| bias, after | 2047 | 11200 | 20622 | 20516 | 20160 | 0.0440 | 0.05 |
| bpf, before | 578 | 34958 | 0 | 65895 | 0 | 0.1319 | 0.08 |
| bpf, after | 719 | 5636 | 0 | 35024 | 35615 | 0.0546 | 0.08 |
| demod, before | 1423 | 11823 | 0 | 3534 | 0 | 0.0218 | 0.01 |
| demod, after | 1564 | 1126 | 0 | 1863 | 0 | 0.0059 | 0.01 |

The "before" MIM figures count plates wider than 30 um as 30 um units of the same area, as the script does.

## Bias

The divider used to carry the first pole of the vmid filter itself: 12.0 MOhm of 0.35 um strips, of which only a quarter (its Thevenin resistance) sets the pole. The divider is now 1.2 MOhm (1.5 uA) and the first pole has a strip of its own, so the same two-pole response needs 11.2 MOhm in all instead of 24.0 MOhm. The filter is 2.6 MOhm into 59 pF of gate, then 7.8 MOhm into 29 pF, chosen for the same s^2 term (3.5e-8 s^2) as the filter before, with about the same resistor and capacitor footprints. Its strips stay 0.35 um wide like the divider, since each sets a pole only.

The 100 pF on vmid is 44 pF of gate with 13 cap_mim_m3_1 and 18 cap_mim_m3_2 units of 30 um above the filter's gates, in place of 102 pF of gate alone. The source resistor of the beta multiplier is 2.85 um wide (l = 348 um).

A scratch AC run of the bias block alone (schematic) gives these responses from vdd.

| figure | tt, before | tt, after | ss_cold, before | ss_cold, after | ff_hot, before | ff_hot, after |
|---|---|---|---|---|---|---|
| -3 dB of the filter (Hz) | 463 | 413 | 592 | 527 | 368 | 328 |
| vdd to vmidr at 20 kHz (dB) | -64.8 | -67.1 | -59.2 | -60.3 | -71.6 | -78.1 |
| vdd to vmid at 20 kHz (dB) | -53.7 | -56.0 | -54.5 | -56.4 | -52.0 | -54.3 |
| vdd to vmid at 100 kHz (dB) | -39.2 | -40.8 | -40.8 | -42.3 | -37.5 | -39.0 |

## Band-pass

The feedback resistor R2 (1.09 MOhm) is four 0.69 um strips of 578.4 um, since it sets no ratio with RF. The input resistor stays 2.85 um wide and is now 95 kOhm, for the reason given in the note "Band-pass with a narrow feedback resistor". The coupling and feedback capacitors are 63 and 4 units of 28.9 um, every unit the same so that their ratio holds at the corners, half of each on cap_mim_m3_1 and the rest on cap_mim_m3_2 above them. Two more units hold the summing node to vss. The op-amp's Miller capacitor is two units of 22.6 um and its nulling resistor 1.41 um wide.

## Demodulator

The inverter resistors are 0.69 um strips of 422.9 um (200 kOhm). Their body capacitance is about a twentieth of the 2.85 um strips', so the capacitors across them fell from 2 pF to 0.5 pF each.

## Rows after the resize

Each figure is one `signoff sim signoff/fourel.toml BENCH --corner NAME --samples 0` run on the resized cells (`--samples 30` for `offset`), with the drawn TIA core extracted and every other block schematic, except `startup` and `vmid_settle`, which hold no TIA core. The figures before are those of the sign-off run of the cells before resizing.

| row | bench | tt | ss_cold | ff_hot | before, tt / ss_cold / ff_hot |
|---|---|---|---|---|---|
| dc_output (dB) | channel | +0.38 | -2.20 | -1.25 | +0.35 / -2.12 / -1.03 |
| supply_current (uA) | channel | 317 | 285 | 368 | 305 / 281 / 344 |
| input_noise (pA/rtHz) | tia_noise | 0.67 | 0.66 | 0.70 | 0.71 / 0.70 / 0.74 |
| transimpedance (dBohm) | tia_ac | 99.98 | 98.31 | 101.64 | 99.98 / 98.31 / 101.64 |
| tia_phase_margin (deg) | tia_loop | 67.7 | 63.2 | 71.5 | 67.3 / 63.0 / 70.7 |
| bpf_phase_margin (deg) | loops | 78.2 | 87.6 | 68.4 | 66.8 / 75.0 / 60.3 |
| demod_phase_margin (deg) | loops | 99.6 | 79.4 | 107.1 | 94.9 / 87.5 / 98.9 |
| vmid_phase_margin (deg) | loops | 57.7 | 54.3 | 62.9 | 55.4 / 53.5 / 59.5 |
| vmid_max_load (deg) | loops | 74.7 | 72.3 | 76.6 | 74.5 / 72.0 / 76.4 |
| startup (us) | startup | 2.06 | 1.76 | 0.62 | 0.76 / 0.52 / 2.35 |
| vmid_settling (ms) | vmid_settle | 2.31 | 1.71 | 3.04 | 2.01 / 1.49 / 2.64 |
| vmid_adc_load (nA) | vmid_kick | 0.45 | 0.56 | 0.74 | 0.50 / 0.58 / 0.85 |
| supply_ripple (nA) | ripple | 0.33 | 0.45 | 0.42 | 0.37 / 0.49 / 0.47 |
| carrier_ripple (nA) | ripple_carrier | 0.50 | 0.51 | 0.67 | 0.49 / 0.48 / 0.67 |
| full_scale (%) | fullscale | -0.02 | +0.01 | -0.01 | -0.02 / +0.01 / -0.01 |
| sampled_fullscale (nA) | fullscale | 0.20 | 0.22 | 0.27 | |
| model_agreement (%) | model | 0.25 | | | 0.25 |
| model_dc_output (dB) | model | +0.40 | | | +0.37 |
| model_noise (pA) | model | 3.57 | 3.86 | 4.76 | 3.71 / 3.98 / 4.84 |
| output_offset, 30 samples at 3 sigma (nA) | offset | -1.45 to +1.65 | | | -1.64 to +1.73 |

The supply current rises by 12 uA at tt. A `channel` run with the new op-amps and passives on the former bias core read 309 uA, so about 8 uA comes with the bias core, whose sinks run up to 4 % above their former currents, which every op-amp multiplies, and whose divider draws 1.35 uA more. The sampled_ripple row, added since that sign-off run, reads 10.5, 14.3 and 12.5 nA against 1 nA on these cells and 10.5 nA at tt on the cells before (`ripple` on the main line's tree), so its miss lies in the low-pass output stage and not in these blocks.
