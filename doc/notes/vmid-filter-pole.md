# vmid filter pole three decades too high

The first bias core filtered the mid-rail divider with 100 kOhm and 36 pF of MIM, meant as a 45 Hz pole. The product is 3.6 us, so the pole sat near 44 kHz and vmid carried 2.7 mV of a 20 mV, 100 kHz supply ripple. Through the 20 pF photodiode that gave 2.19 nA on the `ripple` bench at ss_cold against the 1 nA row. Splitting the supply between blocks in a scratch run showed the bias block alone moved the output by 2.2 mV, with every other block below 0.35 mV.

The divider is now two 6.6 MOhm res_high_po strips (0.5 um wide) loaded by 100 pF of nfet_01v8 gate, a 480 Hz pole. vmid rejects 100 kHz by 45 dB at ss_cold, buffer included, and the `ripple` bench reads 0.41 nA there. The divider draws 0.12 uA. A MOS gate is used because it takes a fifth of the MIM area and vmid never falls below 0.81 V, well above the threshold.
