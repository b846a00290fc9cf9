# Demodulator switch resistance at ss_cold

The first transmission gates (nfet_01v8_lvt 4/0.15 and pfet_01v8_lvt 2/0.35) peaked at 10.3 kOhm near 0.9 V at ss_cold, where both devices are barely on at mid-rail on 1.62 V. Doubling both widths brought the peak to 4.8 kOhm, 0.25 % of the 2 MOhm low-pass input resistor. The gates stay equal so that the charge each one injects is balanced.
