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

A larger resistor isolates better, but the ADC charge must then come through it. With 713 ohm and no capacitance of the bias block's own on vmid, a scratch run of `vmid_kick` at ff_hot read 1.32 nA against the 1 nA row (schematic, one sampling instant 5 us after the rising edge), because a 10 pF sample pulled vmid down by 0.38 V. 51 pF of nfet gate on vmid inside the bias core brought the dip to 0.12 V and the error to 0.47 nA, and 100 pF gave 0.26 nA in the same run.

Once `vmid_kick` swept the sampling instant over the whole period, the error at the worst instant followed the resistor and hardly the capacitance (doc/notes/vmid-sampling-instant.md). The resistor is now 429 ohm (l = 2.5 um) and the bias core carries 102 pF of gate on vmid. The output margin is now lowest at the smallest load and rises with every larger one, so the gate also helps there, since vmid never carries less than 112 pF.

With 429 ohm and 102 pF the `loops` bench reads these margins (schematic). The figure `vmid_pm_deg` is the worst of both probes over every load.

| load on vmid | tt, output | tt, pin | ss_cold, output | ss_cold, pin | ff_hot, output | ff_hot, pin |
|---|---|---|---|---|---|---|
| 10 pF | 53.1 | 87.7 | 51.0 | 87.3 | 57.4 | 88.0 |
| 22 pF | 53.7 | 87.5 | 51.7 | 87.1 | 57.9 | 87.8 |
| 47 pF | 55.0 | 87.2 | 53.1 | 86.7 | 59.1 | 87.5 |
| 100 pF | 58.0 | 86.4 | 56.3 | 85.8 | 62.0 | 86.9 |
| 220 pF | 64.4 | 84.7 | 63.1 | 83.8 | 68.2 | 85.4 |
| 470 pF | 74.9 | 81.3 | 74.1 | 79.8 | 78.5 | 82.4 |
| 1 nF | 87.5 | 74.7 | 87.4 | 72.3 | 90.7 | 76.6 |

These runs were made before the low-noise low-pass, whose 439 pF shunt capacitor returned to vmid (doc/notes/lpf-noise.md). With it in place the sign-off run read vmid_phase_margin 55.4, 53.5 and 59.5 degrees and vmid_max_load 74.5, 72.0 and 76.4 degrees at tt, ss_cold and ff_hot (`make check`, `loops`). The compact low-pass returns its shunt capacitor to vss as gate capacitance, so vmid no longer carries it. The figures of this revision are in the README's results table.

## Stated load

The buffer is run from 10 pF to 1 nF on vmid besides the channel's own blocks, and `vmid_kick` is run at 10 pF and at 1 nF. The slow path loses margin as the load grows (72.3 degrees at 1 nF at ss_cold), and no larger load was run, so 1 nF is the stated maximum.

The 102 pF of gate on vmid later became 100 pF of gate and stacked MIM units, for area. With it and the wider op-amp pair, `loops` reads 57.7, 54.3 and 62.9 degrees for vmid_phase_margin and 74.7, 72.3 and 76.6 degrees for vmid_max_load at tt, ss_cold and ff_hot, and `vmid_kick` reads 0.45, 0.56 and 0.74 nA (extracted TIA core, other blocks schematic).
