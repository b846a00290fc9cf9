# Crossings and ambient light

CI signs the channel off at tt, ss_cold and ff_hot. The runs below take every row's bench to the crossings of process, supply, temperature and passives that those three corners leave out. They take too long for CI and are recorded here, failures included. The tables were written by scripts/record_sweep.py from the runs of `make crossings` and `make ambient` on this revision (`signoff sim`, the channel's schematic with the extracted TIA core), and are copied here unchanged.

| crossing | process | supply | temperature | passives |
|---|---|---|---|---|
| ss_cold_hipass | ss | 1.62 V | -40 C | res high, cap high |
| ss_hot_lowv_hipass | ss | 1.62 V | 125 C | res high, cap high (largest RF with the least TIA headroom) |
| ff_hot_lowv_lopass | ff | 1.62 V | 125 C | res low, cap low |
| tt_cold_lowv_maxgain | tt | 1.62 V | -40 C | res high, cap low (highest channel gain at the lowest supply) |
| tt_hot_highv_lopass | tt | 1.98 V | 125 C | res low, cap low |
| tt_cold | tt | 1.8 V | -40 C | typical |
| tt_hot | tt | 1.8 V | 125 C | typical |

Rows bound at the typical corner only (supply_current, dc_output_typical, model_agreement, model_dc_output) are printed at the crossings for reference and marked where they do not bind.

## Rows at the crossings

| row | limit | ss_cold_hipass | ss_hot_lowv_hipass | ff_hot_lowv_lopass | tt_cold_lowv_maxgain | tt_hot_highv_lopass | tt_cold | tt_hot |
|---|---|---|---|---|---|---|---|---|
| transimpedance | at least 98, at most 102 dBohm | 100.8 | 101.6 | 99.14 | 100.9 | 99.11 | 99.73 | 100.5 |
| input_noise | at most 1.5 pA/rtHz | 0.5675 | 0.7096 | 0.8178 | 0.5668 | 0.817 | 0.5993 | 0.7517 |
| tia_phase_margin | at least 55 deg | 67.8 | 69.48 | 65.34 | 64.7 | 66.59 | 67.4 | 68.38 |
| dc_output | at least -3.5, at most 3.5 dB | -0.7094 | -1.163 | -0.3963 | 1.355 | -0.6064 | 0.2471 | 0.5201 |
| supply_ripple | at most 1 nA | 0.5309 | 0.5099 | 0.353 | 0.3963 | 0.3358 | 0.3663 | 0.3478 |
| supply_current | at most 500 uA | 218.7 (not bound here) | 325.3 (not bound here) | 456.3 (not bound here) | 224.5 (not bound here) | 490.6 (not bound here) | 278.5 (not bound here) | 397.5 (not bound here) |
| model_agreement | at most 5 % | 0.04083 (not bound here) | 0.06264 (not bound here) | 0.3032 (not bound here) | 0.2993 (not bound here) | 0.2489 (not bound here) | 0.2141 (not bound here) | 0.2889 (not bound here) |
| dynamic_reserve | at most 1 % | 0.5069 | 12.89 (missed) | 0.2323 | 0.1999 | 0.007066 | 0.0005132 | 0.2026 |
| dc_output_typical | at least -1, at most 1 dB | -0.7094 (not bound here) | -1.163 (not bound here) | -0.3963 (not bound here) | 1.355 (not bound here) | -0.6064 (not bound here) | 0.2471 (not bound here) | 0.5201 (not bound here) |
| full_scale | at least -2, at most 2 % | 0.02263 | -0.04708 | -0.07243 | -0.03711 | -0.01481 | -0.01362 | -0.04572 |
| bpf_phase_margin | at least 45 deg | 94.77 | 82.84 | 77.23 | 87.42 | 71.31 | 84.3 | 76.2 |
| demod_phase_margin | at least 45 deg | 95.4 | 105.8 | 99.42 | 99.81 | 103.4 | 105.2 | 106.6 |
| lpf_phase_margin | at least 45 deg | 68.05 | 68.27 | 57.06 | 61.34 | 56.37 | 64.07 | 63.25 |
| vmid_phase_margin | at least 45 deg | 56.89 | 58.9 | 56.22 | 56.38 | 58.81 | 58.22 | 59.14 |
| startup | at most 20 us | 2.168 | 1.039 | 0.476 | 2.808 | 1.265 | 2.863 | 0.7484 |
| vmid_adc_load | at most 1 nA | 0.5526 | 0.6168 | 0.4892 | 0.4673 | 0.5733 | 0.4366 | 0.4728 |
| sampled_ripple | at most 1 nA | 0.8627 | 0.783 | 0.5029 | 0.6152 | 0.4679 | 0.5618 | 0.5091 |
| sampled_fullscale | at most 1 nA | 0.06706 | 0.07004 | 0.08827 | 0.05873 | 0.08972 | 0.0648 | 0.06574 |
| tia_opamp_noise | at most 80 nV/rtHz | 17.52 | 24.12 | 21.75 | 17.08 | 21.32 | 15.91 | 22.54 |
| carrier_ripple | at most 1 nA | 0.7867 | 0.7727 | 0.446 | 0.5122 | 0.4053 | 0.5093 | 0.5111 |
| vmid_max_load | at least 45 deg | 75.67 | 76.27 | 73.31 | 72.92 | 73.52 | 74.66 | 75.1 |
| vmid_settling | at most 10 ms | 2.29 | 2.574 | 2.093 | 2.392 | 2.183 | 2.236 | 2.469 |
| model_dc_output | at least -1, at most 1 dB | -0.7082 (not bound here) | -1.167 (not bound here) | -0.3695 (not bound here) | 1.376 (not bound here) | -0.5841 (not bound here) | 0.2637 (not bound here) | 0.5412 (not bound here) |
| model_noise | at most 5 pA | 3.565 | 4.793 | 4.382 | 3.027 | 4.376 | 3.216 | 4.102 |

Missed or not run: dynamic_reserve at ss_hot_lowv_hipass (12.89).

Every binding row is met at every crossing. The stretch row dynamic_reserve is missed at ss_hot_lowv_hipass, where the largest RF and a band-pass centred low let the 3.16 uA, 2 kHz interferer clip the band-pass, as at ff_hot in CI (doc/notes/reserve-clipping.md).

## Ambient light

The `ambient` bench adds 5 uA of DC photocurrent to the 100 nA signal and compares the DC output with a dark run of the same signal in the same deck. It also sweeps the ambient current to find where the TIA input has moved 1 mV from where it sits in the dark (the op-amp's own offset puts it a few mV off vmid), and reads the TIA output's distance to the supply at 5 uA. It was run at the three CI corners and at every crossing. The worst ambient case is ss_hot_lowv_hipass (ss, 1.62 V, 125 C, high passives), where RF is largest and the TIA has the least headroom: the limit is 5.34 uA, the TIA output keeps 272 mV from the supply at 5 uA, and the output moves by -0.77 %.

| row | limit | tt | ss_cold | ff_hot | ss_cold_hipass | ss_hot_lowv_hipass | ff_hot_lowv_lopass | tt_cold_lowv_maxgain | tt_hot_highv_lopass | tt_cold | tt_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ambient_shift | at least -2, at most 2 % | -0.03309 | -0.01254 | -0.204 | -0.07757 | -0.7678 | -0.2491 | -0.07259 | -0.02864 | -0.01374 | -0.148 |
| ambient_limit | at least 5 uA | 7.768 | 8.786 | 5.805 | 6.767 | 5.337 | 5.619 | 6.671 | 8.194 | 8.428 | 6.414 |
| ambient_headroom | at least 100 mV | 470.9 | 461.5 | 461 | 323.5 | 272.5 | 418.8 | 321.2 | 615 | 485.3 | 440 |

Every value lies within its row's limits.
