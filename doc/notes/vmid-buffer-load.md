# vmid buffer against its load

The vmid follower drove its load directly from the shared op-amp, whose output stage runs at about 24 uA (gm near 250 uS). A capacitor on vmid put the output pole inside the loop, and the `loops` bench had shown 54, 42 and 25 degrees at 10, 20 and 100 pF at ss_cold. A user who decouples vmid would make it ring.

## Isolating resistor

A res_high_po resistor now sits between the op-amp output and vmid. Feedback is taken from vmid through 200 kOhm and from the op-amp output through 10 pF of MIM, so vmid is held at DC and below about 100 kHz, while the fast part of the loop never sees the load. The loop is read with two Tian probes, one at the op-amp output (the whole loop) and one at the vmid pin (the slow path), at seven loads from 10 pF to 1 nF.

Scratch runs of the `loops` netlist at ss_cold, with 10 pF of MIM and 100 kOhm at the op-amp input, gave these worst margins at the op-amp output over 10 pF to 1 nF.

| isolating resistor | worst margin | at load |
|---|---|---|
| 300 ohm | 50.3 deg | 100 pF |
| 500 ohm | 58.1 deg | 30 pF |
| 700 ohm | 63.4 deg | 30 pF |
| 1 kOhm | 69.6 deg | 30 pF |
| 3 kOhm | 94.4 deg | 10 pF |

A larger resistor isolates better, but the ADC charge must then come through it. With 713 ohm and no capacitance of its own on vmid, `vmid_kick` read 1.32 nA at ff_hot against the 1 nA row (schematic), because a 10 pF sample pulled vmid down by 0.38 V. 51 pF of nfet gate on vmid inside the bias core brings the dip to 0.12 V and the error to 0.47 nA at ff_hot, and 100 pF would give 0.26 nA. The 51 pF also keeps the smallest load out of the range where the margin dips.

## Stated load

The buffer is run from 10 pF to 1 nF on vmid besides the channel's own blocks. Above 1 nF the slow path loses margin (66 degrees at 1 nF at ss_cold), so 1 nF is the stated maximum.
