# Bias core unit device

The nmos pair of the beta multiplier and every current sink are built from one unit, an nfet_01v8 of W = 2 um and L = 3 um, repeated as separate instances. The diode is 3 units, its partner 12 units (K = 4), and the sinks 18, 5, 9, 5 and 5 units, so that a ratio is a count of units and no longer depends on which width bin of the model each device falls in. Before, the sinks were single devices of 20, 6, 10, 6 and 6 um against a 4 um diode and carried 5.95, 1.70 and 2.93 times the diode current where their widths gave 5, 1.5 and 2.5.

The currents below are read from the dark operating point of the channel with 100 nA at its input (schematic, scratch deck on `signoff sim`'s corner headers). A ratio is the sink's current over the diode's.

| sink | units | feeds | tt, uA (ratio) | ss_cold, uA (ratio) | ff_hot, uA (ratio) | before, tt / ss_cold / ff_hot, uA |
|---|---|---|---|---|---|---|
| diode | 3 | | 1.569 | 1.482 | 1.743 | 1.59 / 1.47 / 1.78 |
| ibt | 18 | TIA core | 9.76 (6.22) | 8.96 (6.05) | 11.04 (6.34) | 9.46 / 8.90 / 10.32 |
| ibr | 5 | vmid buffer | 2.71 (1.73) | 2.49 (1.68) | 3.07 (1.76) | 2.71 / 2.48 / 3.03 |
| ibb | 9 | band-pass | 4.85 (3.09) | 4.46 (3.01) | 5.49 (3.15) | 4.66 / 4.35 / 5.11 |
| ibd | 5 | demodulator | 2.71 (1.73) | 2.49 (1.68) | 3.07 (1.76) | 2.71 / 2.48 / 3.03 |
| ibl | 5 | low-pass | 2.71 (1.73) | 2.49 (1.68) | 3.07 (1.76) | 2.71 / 2.48 / 3.03 |

The ratios stand 1 % to 6 % above the unit counts because the sinks work at 0.7 V to 1.5 V of drain voltage and the diode at 0.55 V to 0.7 V. Every sink keeps more than 630 mV of drain voltage above its saturation voltage at ss_cold. The source resistor is 2.85 um wide and 348 um long, set so that the TIA core gets within a few per cent of its former current at tt while the 5-unit sinks keep theirs.

## First unit of 2/2 um

The first unit was 2 um by 2 um, which made the diode 6/2 um instead of 4/2 um. With the source resistor set for the tt current, the core's current rose more with temperature, and ibt read 9.66, 8.64 and 12.47 uA at tt, ss_cold and ff_hot, 21 % above its former 10.32 uA at ff_hot (same operating-point deck). A 3 um length gives the diode and its partner the W/L of 2 and 8 that they had before, and the corner spread of the currents came back to within 7 % of the former values.
