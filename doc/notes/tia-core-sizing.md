# TIA core sizes for drawing

The first cut of the TIA core had sizes that Magic's generators cannot draw (Rz 1 um wide) and single-finger devices up to 64 um wide. Rz is now 1.41 um by 7.5 um (about 2.0 kOhm as before), the input pair has four 10 um fingers per side, m6 eight 4 um fingers and m7 sixteen. The 4/1 pfet_01v8_lvt loads m3 and m4, which led the op-amp noise at 20 kHz, are now 8/4 each in four 2 um fingers.

## Tail current lost to finger matching

Splitting the nb mirror into 4 um fingers (mb3 one, the tail four, m7 sixteen) made the tail a true four-to-one copy of the diode. The single 16 um tail of the first cut had carried about 7 % more than that, because the kit's model gives a 4 um and a 16 um finger different thresholds. The tail fell from 19.9 uA to 18.7 uA at tt, and with it the loop gain at 20 kHz (tia_loop on the schematic, both with the 8/4 loads: 50.02 dB to 49.23 dB at ss_cold, 46.18 dB to 45.53 dB at ff_hot) and the phase margin at ss_cold (63.8 to 62.0 degrees). mb2 was widened from 8 um to 8.5 um, which puts 0.53 of ib into the nmos diode and restores the tail. Cutting the Miller capacitor by 5 % restored the GBW as well but left the second stage at the lower current, so it was not kept.

## Figures

Schematic runs of the channel benches (`signoff sim signoff/fourel.toml BENCH --corner C --schematic`) before and after the change.

| figure | bench | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|---|
| transimpedance (dBOhm) | tia_ac | 99.98 | 99.98 | 98.31 | 98.31 | 101.64 | 101.64 |
| loop gain at 20 kHz (dB) | tia_loop | 48.07 | 48.18 | 49.73 | 49.67 | 46.12 | 45.95 |
| phase margin (deg) | tia_loop | 68.7 | 67.0 | 65.0 | 62.9 | 71.9 | 70.4 |
| second pole (MHz) | tia_ac | 22.4 | 17.1 | 29.8 | 21.5 | 17.8 | 14.3 |
| input noise (pA/rtHz) | tia_noise | 0.739 | 0.715 | 0.765 | 0.728 | 0.745 | 0.729 |
| core supply current (uA) | tia_ac | 118.9 | 118.8 | 112.6 | 109.5 | 130.6 | 131.9 |

The loads' noise at 20 kHz, referred to the op-amp input, fell from 13.4 and 14.1 nV/rtHz to 5.1 and 5.2 nV/rtHz at tt, and the op-amp's total from 25.9 to 18.7 nV/rtHz (.noise of each device of the schematic core). m6 keeps its 32/1 for the second pole, so with the longer loads the first stage sits about 1.5 mV off balance (o1 0.15 V above d1 at tt). Sizing m6 to 16/1 balanced it but took the second pole to 8.9 MHz at ff_hot and the ss_cold margin to 62.1 degrees.

The transimpedance margin at ss_cold and ff_hot (0.31 dB and 0.36 dB) is set by the spread of RF over the corners, not by the loop gain, so the longer loads neither help nor hurt it.
