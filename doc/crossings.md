# Crossings and ambient light

CI signs the channel off at tt, ss_cold and ff_hot. The runs below take every row's bench to the crossings of process, supply, temperature and passives that those three corners leave out. They take too long for CI and are recorded here, failures included. The tables were written by scripts/record_sweep.py from the runs of `make crossings` and `make ambient` (`signoff sim`, the channel's schematic with the extracted TIA core), and are copied here unchanged. Those runs predate the low-noise low-pass and the vmid buffer's 429 ohm resistor and 102 pF of gate. Only the loops and the model have been run again since, in the section that follows the first table.

| crossing | process | supply | temperature | passives |
|---|---|---|---|---|
| ss_cold_hipass | ss | 1.62 V | -40 C | res high, cap high |
| ff_hot_lowv_lopass | ff | 1.62 V | 125 C | res low, cap low |
| tt_cold_lowv_maxgain | tt | 1.62 V | -40 C | res high, cap low (highest channel gain at the lowest supply) |
| tt_hot_highv_lopass | tt | 1.98 V | 125 C | res low, cap low |
| tt_cold | tt | 1.8 V | -40 C | typical |
| tt_hot | tt | 1.8 V | 125 C | typical |

Rows that the specification binds at the typical corner only (supply_current, dc_output_typical) are printed at the crossings for reference and marked where they do not bind.

## Rows at the crossings

| row | limit | ss_cold_hipass | ff_hot_lowv_lopass | tt_cold_lowv_maxgain | tt_hot_highv_lopass | tt_cold | tt_hot |
|---|---|---|---|---|---|---|---|
| transimpedance | at least 98, at most 102 dBohm | 100.8 | 99.14 | 100.9 | 99.11 | 99.73 | 100.5 |
| input_noise | at most 1.5 pA/rtHz | 0.5941 | 0.8666 | 0.5936 | 0.8646 | 0.6291 | 0.7929 |
| tia_phase_margin | at least 55 deg | 67.88 | 64.23 | 64.4 | 65.86 | 67.12 | 67.68 |
| dc_output | at least -3.5, at most 3.5 dB | -0.5773 | -0.623 | 1.242 | -0.6609 | 0.2078 | 0.5354 |
| supply_ripple | at most 1 nA | 0.4619 | 0.4037 | 0.3888 | 0.3669 | 0.3642 | 0.3692 |
| supply_current | at most 500 uA | 208.5 (not bound here) | 411.8 (not bound here) | 209.4 (not bound here) | 454.3 (not bound here) | 260.9 (not bound here) | 368.1 (not bound here) |
| dc_output_typical | at least -1, at most 1 dB | -0.5773 (not bound here) | -0.623 (not bound here) | 1.242 (not bound here) | -0.6609 (not bound here) | 0.2078 (not bound here) | 0.5354 (not bound here) |
| full_scale | at least -2, at most 2 % | -0.02334 | -0.3256 | -0.1228 | -0.2345 | -0.1178 | -0.2217 |
| bpf_phase_margin | at least 45 deg | 77.2 | 70.12 | 70.49 | 58.65 | 67.8 | 63.04 |
| demod_phase_margin | at least 45 deg | 94.25 | 89.78 | 94.8 | 92.69 | 96.62 | 95.33 |
| lpf_phase_margin | at least 45 deg | 75.25 | 62.14 | 70.19 | 63.46 | 70.98 | 67.47 |
| vmid_phase_margin | at least 45 deg | 63.73 | 60.34 | 62.79 | 64.68 | 64.89 | 65 |
| startup | at most 20 us | 2.833 | 1.962 | 0.279 | 2.551 | 1.929 | 2.765 |
| vmid_adc_load | at most 1 nA | 0.3511 | 0.06523 | 0.2042 | 0.07265 | 0.2227 | 0.2066 |
| carrier_ripple | at most 1 nA | 0.7569 | 0.4495 | 0.513 | 0.3939 | 0.4994 | 0.5108 |
| vmid_max_load | at least 45 deg | 70.43 | 67.07 | 66.74 | 67.13 | 68.9 | 69.23 |
| vmid_settling | at most 10 ms | 1.998 | 1.817 | 2.081 | 1.893 | 1.945 | 2.145 |

Every value lies within its row's limits.

## Loops and model with the low-noise low-pass

The low-pass was redesigned for noise after the table above was made (doc/notes/lpf-noise.md), and `vmid_kick`, `fullscale`, `ripple` and `ripple_carrier` have since changed how they measure (E1 to E3 of doc/design_review.rst). The rows lpf_phase_margin, vmid_adc_load, full_scale, supply_ripple and carrier_ripple above are therefore from the earlier circuit and benches. The loops and the model were run again at the crossings on the present circuit (`signoff sim sweeps/crossings.toml loops model --samples 0`, extracted TIA core, schematic elsewhere), and the table below, written by scripts/record_sweep.py, replaces the loop rows above. The other benches, and the ambient runs below, have not been run again at the crossings. The loops run was also made before the vmid buffer change.

| row | limit | ss_cold_hipass | ff_hot_lowv_lopass | tt_cold_lowv_maxgain | tt_hot_highv_lopass | tt_cold | tt_hot |
|---|---|---|---|---|---|---|---|
| model_agreement | at most 5 % | 0.1157 (not bound here) | 0.3253 (not bound here) | 0.2641 (not bound here) | 0.2601 (not bound here) | 0.2219 (not bound here) | 0.3153 (not bound here) |
| dynamic_reserve | at most 1 % | 0.6044 | 0.2108 | 0.2182 | 0.001487 | 0.006218 | 0.1909 |
| bpf_phase_margin | at least 45 deg | 77.18 | 70.11 | 70.48 | 58.64 | 67.79 | 63.03 |
| demod_phase_margin | at least 45 deg | 94.25 | 89.79 | 94.81 | 92.7 | 96.63 | 95.33 |
| lpf_phase_margin | at least 45 deg | 69.45 | 54.77 | 60.61 | 54.9 | 63.06 | 61.58 |
| vmid_phase_margin | at least 45 deg | 66.48 | 63.61 | 66.03 | 66.71 | 67.87 | 67.79 |
| vmid_max_load | at least 45 deg | 70.01 | 66.63 | 66.25 | 66.71 | 68.46 | 68.83 |
| model_dc_output | at least -1, at most 1 dB | -0.5756 (not bound here) | -0.5959 (not bound here) | 1.26 (not bound here) | -0.6411 (not bound here) | 0.2215 (not bound here) | 0.5556 (not bound here) |
| model_noise | at most 5 pA | 3.629 | 4.56 | 3.134 | 4.56 | 3.328 | 4.242 |

Every value lies within its row's limits.

## Ambient light

The `ambient` bench adds 5 uA of DC photocurrent to the 100 nA signal and compares the DC output with a dark run of the same signal in the same deck. It also sweeps the ambient current to find where the TIA input has moved 1 mV from where it sits in the dark (the op-amp's own offset puts it a few mV off vmid), and reads the TIA output's distance to the supply at 5 uA. It was run at the three CI corners and at every crossing. The least headroom, and so the ambient case, is at tt_cold_lowv_maxgain (321 mV), where the output moves by -0.07 %. The lowest ambient limit is 5.71 uA, at ff_hot_lowv_lopass.

| row | limit | tt | ss_cold | ff_hot | ss_cold_hipass | ff_hot_lowv_lopass | tt_cold_lowv_maxgain | tt_hot_highv_lopass | tt_cold | tt_hot |
|---|---|---|---|---|---|---|---|---|---|---|
| ambient_shift | at least -2, at most 2 % | -0.03167 | -0.01293 | -0.1786 | -0.07808 | -0.2228 | -0.07081 | -0.02543 | -0.01304 | -0.1359 |
| ambient_limit | at least 5 uA | 7.79 | 8.792 | 5.85 | 6.765 | 5.708 | 6.679 | 8.264 | 8.438 | 6.467 |
| ambient_headroom | at least 100 mV | 471.1 | 461.6 | 461.1 | 323.6 | 418.9 | 321.3 | 615.2 | 485.4 | 440.1 |

Every value lies within its row's limits.
