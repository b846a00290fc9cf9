# Crossings and ambient light

CI signs the channel off at tt, ss_cold and ff_hot. The runs below take every row's bench to the crossings of process, supply, temperature and passives that those three corners leave out. They take too long for CI and are recorded here, failures included. The tables were written by scripts/record_sweep.py from the runs of `make crossings` and `make ambient` on this revision (`signoff sim`, the channel's schematic with the extracted TIA core), and are copied here unchanged.

| crossing | process | supply | temperature | passives |
|---|---|---|---|---|
| ss_cold_hipass | ss | 1.62 V | -40 C | res high, cap high |
| ff_hot_lowv_lopass | ff | 1.62 V | 125 C | res low, cap low |
| tt_cold_lowv_maxgain | tt | 1.62 V | -40 C | res high, cap low (highest channel gain at the lowest supply) |
| tt_hot_highv_lopass | tt | 1.98 V | 125 C | res low, cap low |
| tt_cold | tt | 1.8 V | -40 C | typical |
| tt_hot | tt | 1.8 V | 125 C | typical |

Rows bound at the typical corner only (supply_current, dc_output_typical, model_agreement, model_dc_output) are printed at the crossings for reference and marked where they do not bind.

## Rows at the crossings

| row | limit | ss_cold_hipass | ff_hot_lowv_lopass | tt_cold_lowv_maxgain | tt_hot_highv_lopass | tt_cold | tt_hot |
|---|---|---|---|---|---|---|---|
| transimpedance | at least 98, at most 102 dBohm | 100.8 | 99.14 | 100.9 | 99.11 | 99.73 | 100.5 |
| input_noise | at most 1.5 pA/rtHz | 0.5941 | 0.8666 | 0.5936 | 0.8646 | 0.6291 | 0.7929 |
| tia_phase_margin | at least 55 deg | 67.89 | 64.23 | 64.41 | 65.87 | 67.13 | 67.69 |
| dc_output | at least -3.5, at most 3.5 dB | -0.5806 | -0.6243 | 1.239 | -0.6638 | 0.2044 | 0.5328 |
| supply_ripple | at most 1 nA | 0.5015 | 0.4059 | 0.4078 | 0.3684 | 0.3792 | 0.3754 |
| supply_current | at most 500 uA | 208.6 (not bound here) | 412 (not bound here) | 209.4 (not bound here) | 454.5 (not bound here) | 261 (not bound here) | 368.3 (not bound here) |
| model_agreement | at most 5 % | 0.1408 (not bound here) | 0.3251 (not bound here) | 0.2787 (not bound here) | 0.2599 (not bound here) | 0.2208 (not bound here) | 0.315 (not bound here) |
| dynamic_reserve | at most 1 % | 0.6141 | 0.211 | 0.2071 | 0.001724 | 0.0006012 | 0.191 |
| dc_output_typical | at least -1, at most 1 dB | -0.5806 (not bound here) | -0.6243 (not bound here) | 1.239 (not bound here) | -0.6638 (not bound here) | 0.2044 (not bound here) | 0.5328 (not bound here) |
| full_scale | at least -2, at most 2 % | 0.01242 | -0.07274 | -0.05371 | -0.01299 | -0.01479 | -0.04676 |
| bpf_phase_margin | at least 45 deg | 77.16 | 70.1 | 70.46 | 58.63 | 67.78 | 63.01 |
| demod_phase_margin | at least 45 deg | 94.26 | 89.79 | 94.81 | 92.7 | 96.63 | 95.33 |
| lpf_phase_margin | at least 45 deg | 69.58 | 54.98 | 60.8 | 55.15 | 63.26 | 61.79 |
| vmid_phase_margin | at least 45 deg | 55.35 | 53.28 | 55.15 | 56.42 | 56.6 | 56.24 |
| startup | at most 20 us | 3.124 | 0.279 | 4.414 | 2.537 | 4.473 | 2.81 |
| vmid_adc_load | at most 1 nA | 0.5647 | 0.551 | 0.5201 | 0.629 | 0.5254 | 0.5415 |
| tia_opamp_noise | at most 80 nV/rtHz | 17.55 | 22.23 | 17.23 | 21.64 | 16.05 | 22.92 |
| carrier_ripple | at most 1 nA | 0.7558 | 0.4489 | 0.5123 | 0.3933 | 0.4986 | 0.51 |
| vmid_max_load | at least 45 deg | 75.51 | 72.71 | 72.47 | 73.02 | 74.33 | 74.74 |
| vmid_settling | at most 10 ms | 1.997 | 1.817 | 2.082 | 1.893 | 1.945 | 2.145 |
| model_dc_output | at least -1, at most 1 dB | -0.5734 (not bound here) | -0.5959 (not bound here) | 1.261 (not bound here) | -0.6411 (not bound here) | 0.2214 (not bound here) | 0.5556 (not bound here) |
| model_noise | at most 5 pA | 3.636 | 4.56 | 3.134 | 4.56 | 3.328 | 4.241 |

Every value lies within its row's limits.

## Ambient light

The `ambient` bench adds 5 uA of DC photocurrent to the 100 nA signal and compares the DC output with a dark run of the same signal in the same deck. It also sweeps the ambient current to find where the TIA input has moved 1 mV from where it sits in the dark (the op-amp's own offset puts it a few mV off vmid), and reads the TIA output's distance to the supply at 5 uA. It was run at the three CI corners and at every crossing. The least headroom, and so the ambient case, is at tt_cold_lowv_maxgain (321 mV), where the output moves by -0.07 %. The lowest ambient limit is 5.71 uA, at ff_hot_lowv_lopass.

| row | limit | tt | ss_cold | ff_hot | ss_cold_hipass | ff_hot_lowv_lopass | tt_cold_lowv_maxgain | tt_hot_highv_lopass | tt_cold | tt_hot |
|---|---|---|---|---|---|---|---|---|---|---|
| ambient_shift | at least -2, at most 2 % | -0.03168 | -0.01283 | -0.1787 | -0.07727 | -0.2228 | -0.07083 | -0.02544 | -0.01304 | -0.1359 |
| ambient_limit | at least 5 uA | 7.79 | 8.792 | 5.85 | 6.765 | 5.708 | 6.679 | 8.264 | 8.438 | 6.467 |
| ambient_headroom | at least 100 mV | 471.1 | 461.6 | 461.1 | 323.6 | 418.9 | 321.3 | 615.2 | 485.4 | 440.1 |

Every value lies within its row's limits.
