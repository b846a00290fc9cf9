# Low-pass loop margin and Q

At high frequency the feedback capacitor of the low-pass gives unity feedback while the op-amp drives 10 pF, and the loop had 44 to 51 degrees. A bare 27 pF capacitor at the summing node made it worse (40 degrees), because through the feedback capacitor it loads the output. A 4 kOhm resistor in series with that 27 pF gives phase lead near crossover instead, and the margin rose to 78 to 88 degrees with the shared op-amp. With the low-pass op-amp of its own and the 120/12 pair, `loops` read 65.4, 65.3 and 66.9 degrees at tt, ss_cold and ff_hot (schematic). The filter response is unchanged because the summing node is a virtual ground.

## Large input pair

For the channel's noise row the resistors went down to 1.5, 3 and 1 MOhm, c2 went up to 75 pF and the op-amp's pair grew to 600/20 (see the low-pass noise note). The pair runs in weak inversion at 1.35 uA with about 49 pF of gate capacitance, so its transit frequency lies near the loop crossover and its charge lags the drain current there. Junction areas play no part, since setting them to zero moved the op-amp's phase at 300 kHz by less than a degree. With a 400/20 pair and the old 3.8 kOhm and 27 pF lead network the loop crossed at 230 kHz with 23 degrees.

The lead capacitor now also holds the feedback factor down. Scratch loop runs of the low-pass alone with the 400/20 pair at tt (Tian probe as in `loops`, schematic) gave:

| lead capacitor | 2.3 kOhm | 4.6 kOhm | 6.8 kOhm | 10.3 kOhm |
|---|---|---|---|---|
| 125 pF (250 um side) | 49.9 | 55.7 | 59.2 | 59.7 |
| 180 pF (300 um side) | 59.0 | 66.0 | 69.5 | 67.2 |
| 245 pF (350 um side) | 66.9 | | | |

The cell uses 180 pF and 6.8 kOhm with the 600/20 pair. The loop crosses near 125 kHz in the scratch run, and `loops` reads 61.8, 58.4 and 65.5 degrees at tt, ss_cold and ff_hot (schematic). A larger resistor lets the lead zero fall past crossover and the margin drops again.

## Q

About 10 pF of body capacitance on each 4 MOhm resistor had raised Q from 0.71 to 0.77, and the capacitors were trimmed then from 220 pF and 27 pF to 202 pF and 29 pF. With 1.5, 3 and 1 MOhm the ideal values are 450 pF and 75 pF. The shorter resistors carry less body capacitance, and c1 at 439 pF with c2 at 75 pF gives 498 Hz and Q 0.714 at tt (scratch .ac of the low-pass alone, schematic), the same as before.
