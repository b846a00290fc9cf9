# Low-pass loop margin and Q

At high frequency the feedback capacitor of the low-pass gives unity feedback while the op-amp drives 10 pF, and the loop had 44 to 51 degrees. A bare 27 pF capacitor at the summing node made it worse (40 degrees), because through the feedback capacitor it loads the output. A 4 kOhm resistor in series with that 27 pF gives phase lead near crossover instead, and the margin rose to 78 to 88 degrees with the shared op-amp. With the low-pass op-amp of its own, `loops` reads 65.4, 65.3 and 66.9 degrees at tt, ss_cold and ff_hot (schematic). The filter response is unchanged because the summing node is a virtual ground.

About 10 pF of body capacitance on each 4 MOhm resistor raised Q from 0.71 to 0.77. The capacitors were trimmed from 220 pF and 27 pF to 202 pF and 29 pF, which gives 500 Hz and Q 0.71 at tt.
