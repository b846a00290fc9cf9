# vmid buffer against its load

The vmid follower drove its load directly from the shared op-amp, whose output stage runs at about 24 uA (gm near 250 uS). A capacitor on vmid put the output pole inside the loop, and the `loops` bench had shown 54, 42 and 25 degrees at 10, 20 and 100 pF at ss_cold. A user who decouples vmid would make it ring.

## Isolating resistor

A res_high_po resistor now sits between the op-amp output and vmid. Feedback is taken from vmid through 200 kOhm and from the op-amp output through 10 pF of MIM, so vmid is held at DC and below about 80 kHz, while the fast part of the loop never sees the load. The loop is read with two Tian probes, one at the op-amp output (the whole loop) and one at the vmid pin (the slow path), at seven loads from 10 pF to 1 nF.

Scratch runs of the `loops` netlist at ss_cold, with the final feedback network and no capacitance of the bias block's own on vmid, gave these worst margins at the op-amp output over seven loads from 10 pF to 1 nF.

| isolating resistor | worst margin | at load |
|---|---|---|
| 300 ohm | 43.2 deg | 100 pF |
| 500 ohm | 52.3 deg | 47 pF |
| 713 ohm | 59.6 deg | 47 pF |
| 1 kOhm | 67.6 deg | 22 pF |
| 3 kOhm | 94.7 deg | 10 pF |

A larger resistor isolates better, but the ADC charge must then come through it. With 713 ohm and no capacitance of the bias block's own on vmid, a scratch run of `vmid_kick` at ff_hot read 1.32 nA against the 1 nA row (schematic), because a 10 pF sample pulled vmid down by 0.38 V. 51 pF of nfet gate on vmid inside the bias core brings the dip to 0.12 V and the error to 0.47 nA, and 100 pF gave 0.26 nA in the same run. The 51 pF also keeps the smallest load out of the range where the margin dips.

With the 51 pF in place the `loops` bench reads these margins (schematic). The figure `vmid_pm_deg` is the worst of both probes over every load.

| load on vmid | tt, output | tt, pin | ss_cold, output | ss_cold, pin | ff_hot, output | ff_hot, pin |
|---|---|---|---|---|---|---|
| 10 pF | 63.5 | 87.9 | 60.4 | 87.6 | 68.8 | 88.2 |
| 22 pF | 64.4 | 87.7 | 61.4 | 87.3 | 69.5 | 87.9 |
| 47 pF | 66.7 | 87.1 | 63.9 | 86.7 | 71.6 | 87.5 |
| 100 pF | 71.7 | 86.0 | 69.3 | 85.3 | 76.3 | 86.4 |
| 220 pF | 80.6 | 83.4 | 78.8 | 82.3 | 84.9 | 84.2 |
| 470 pF | 90.7 | 78.2 | 89.4 | 76.4 | 94.3 | 79.7 |
| 1 nF | 98.2 | 69.0 | 97.4 | 66.3 | 101.4 | 71.3 |

## Stated load

The buffer is run from 10 pF to 1 nF on vmid besides the channel's own blocks, and `vmid_kick` is run at 10 pF and at 1 nF. The slow path loses margin as the load grows (66.3 degrees at 1 nF at ss_cold), and no larger load was run, so 1 nF is the stated maximum.
