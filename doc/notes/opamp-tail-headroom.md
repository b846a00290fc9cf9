# Op-amp tail headroom

At ss_cold vmid is 0.745 V, and the tail of each two-stage op-amp sits one input-pair gate voltage below it. With a 16/1 um pair and a 16/1 um tail the tails kept 66 mV (band-pass) and 101 mV (vmid buffer and inverter) of drain voltage above their saturation voltage. The shared op-amp and opamp_chop now have a 48/1 um pair (four fingers), whose gate voltage is about 38 mV lower at the band-pass current, and a 32/1 um tail (two fingers), whose saturation voltage is about 17 mV lower. The output sink went from 32/1 um to 64/1 um and the bias diode from 4/1 um to 7.4/1 um to keep the mirror ratios.

## Currents with the fingered devices

With the diode at 8/1 um, twice its former width, the tail and output sink carried 8 % less than before (9.49 uA against 10.27 uA in the vmid buffer's tail at ss_cold), since the fingered 16 um devices and the single 8 um diode fall in different width bins and work at different drain voltages. The lower output current took margin from the vmid follower. A 7.4 um diode brings both currents back within 1 % (10.29 uA and 22.59 uA against 10.27 uA and 22.75 uA).

## Loop margins

The wider pair raises the first stage's transconductance by about 16 %. With the nulling resistor at 15 kOhm that took the band-pass loop to 47.4 degrees at ff_hot, and a 13 kOhm resistor that restored it cost the vmid follower 0.7 degrees at ss_cold. The band-pass got a shunt capacitor on its summing node instead, as the note "Band-pass with a narrow feedback resistor" describes, and the nulling resistor stays at 15 kOhm. Every `loops` margin (extracted TIA core, other blocks schematic) is now at or above its former figure except the inverter at ss_cold.

| loop | tt, before | tt, after | ss_cold, before | ss_cold, after | ff_hot, before | ff_hot, after |
|---|---|---|---|---|---|---|
| band-pass | 66.8 | 78.2 | 75.0 | 87.6 | 60.3 | 68.4 |
| inverter | 94.9 | 99.6 | 87.5 | 79.4 | 98.9 | 107.1 |
| vmid, worst of 10 pF to 1 nF | 55.4 | 57.7 | 53.5 | 54.3 | 59.5 | 62.9 |
| vmid pin, 1 nF | 74.5 | 74.7 | 72.0 | 72.3 | 76.4 | 76.6 |

## Margins

The table gives |vds| - |vdsat| in mV. The ss_cold columns are scripts/headroom.py's dark operating point of the channel's schematic, nominal and least over its five mismatch samples. The full-scale columns come from a scratch transient of the channel's schematic at 500 nA peak, read over 0.9 ms to 1.2 ms, at the highest-gain crossing (tt_cold_lowv_maxgain) and at ss_cold. The ss_cold figures before come from a scratch operating point of the channel's schematic with 100 nA at the input, which reads within 1 mV of scripts/headroom.py on the cells as they are now, and the full-scale figures before from the same transient on the cells as they were.

| device | need | ss_cold nominal, before | ss_cold nominal | ss_cold, least of 5 samples | full scale on the crossing, before | full scale on the crossing | full scale at ss_cold |
|---|---|---|---|---|---|---|---|
| vmid buffer tail | 100 | 101 | 150 | 143 | | | |
| band-pass tail | 100 | 66 | 121 | 116 | | | |
| inverter tail | 100 | 101 | 149 | 139 | | | |
| band-pass output pmos (m6) | 50 | | | | 128 | 118 | 295 |
| band-pass output nmos (m7) | 50 | | | | 89 | 97 | 272 |
| inverter output pmos (m6a, m6b) | 50 | | | | 153 | 146 | 323 |
| inverter output nmos (m7) | 50 | | | | 101 | 106 | 283 |

The bias core's pair and sinks keep at least 603 mV and the op-amps' bias mirrors at least 597 mV in the same ss_cold samples. The drawn TIA core's tail keeps 96 mV nominal and 79 mV on the worst of the five samples, below the 100 mV needed, and cannot change without redrawing the core.

scripts/headroom.py first read its full-scale column wrongly. Its deck saved the device parameters before the `reset` that starts the run, which drops such saves, so ngspice kept one point of each device's vds and vdsat (vectors of length 1 against 557 for the node voltages) and the column repeated that point. The saves now follow the reset and a margin is read only from a full vector, and the column agrees with the transient above (band-pass m6 118 mV and m7 97 mV at tt_cold_lowv_maxgain in doc/headroom.md, `make headroom`).
