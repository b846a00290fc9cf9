# Low-pass shunt capacitor as gate capacitance

The shunt capacitor c1 of the low-pass is 13 nfet_01v8_lvt devices of 200/20 with two fingers, gate on na and drain, source and body on vss, about 386 pF at tt. Gate oxide gives about 7.4 fF/um2 of gate area against 2.0 fF/um2 for cap_mim_m3_1, so c1 takes 56 000 um2 of footprint by the area rule where the same value in MIM units of 30 um would take 219 000 um2.

The node na rests at vmid, because r3 carries no DC current into the virtual ground. A gate capacitor from na to vmid would therefore sit at zero bias, in depletion, where its value moves with every millivolt. Referred to vss the gate sits at 0.46 of the supply, 0.745 V at 1.62 V and 0.911 V at 1.98 V, which is well into inversion for the lvt device at every corner. vss also carries no supply ripple, whereas a pfet to vdd would have coupled the 100 kHz ripple straight into na.

## Swing of na

A scratch transient of the low-pass alone, driven with the demodulator output at 500 nA peak (vmid less a full-wave rectified sine of 0.5 V peak, switched on at 0.1 ms), moved na from 70 mV below vmid to 6 mV above it while the output settled (tt, ss_cold, ff_hot and tt_cold_lowv_maxgain, schematic). In the dark and at full scale after settling, na stays within a few millivolts of vmid.

## Capacitance at the ends of the swing

One 200/20 unit was read by a scratch .ac at 500 Hz with its gate at vmid less 75 mV, at vmid and at vmid plus 10 mV, with the corner's own supply.

| corner | gate voltage (V) | capacitance (pF) |
|---|---|---|
| tt | 0.753 / 0.828 / 0.838 | 29.27 / 29.67 / 29.72 |
| ss_cold | 0.670 / 0.745 / 0.755 | 28.76 / 29.39 / 29.46 |
| ff_hot | 0.836 / 0.911 / 0.921 | 29.46 / 29.76 / 29.79 |
| tt_cold_lowv_maxgain | 0.670 / 0.745 / 0.755 | 28.95 / 29.51 / 29.57 |

Every figure lies within 1.8 % of 29.27 pF, the middle of the range, against the ±20 % allowed. The gate capacitance does not follow the kit's cap corners, while c2 is MIM and does, so the response moves a little differently from the all-MIM filter. Scratch .ac runs of the low-pass alone (schematic) read the frequency of -90 degrees phase and the gain there as Q:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| f0, all-MIM filter before | 499 Hz | 680 Hz | 369 Hz |
| f0, now | 506 Hz | 662 Hz | 390 Hz |
| Q, all-MIM filter before | 0.713 | 0.713 | 0.712 |
| Q, now | 0.714 | 0.758 | 0.674 |

The DC output is set by the resistor ratio alone, so none of the DC rows depends on c1.
