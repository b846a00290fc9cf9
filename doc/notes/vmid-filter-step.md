# vmid filter with a single low pole

The first fix for the carrier ripple lowered the single pole of the divider filter to 72 to 115 Hz over the corners (20 MOhm into 88 pF), with a timed switch that shorted the resistor for a few ms after power-up to meet the 10 ms settling row. The locked `ripple` bench then read 1.02 nA at ff_hot against 1 nA, where it had read 0.42 nA (schematic).

The bench takes its operating point at the start of each run, and its quadrature run starts at the peak of the ripple, 9 mV above the divider's mean. With a 2.2 ms time constant vmid was still drifting back during the 3 to 5 ms average, and the low-pass output lags a moving vmid. A transient split at ff_hot, with the divider alone on a rippled supply, gave -0.65 mV of the -1.13 mV quadrature error. The same drift follows any real supply step.

The first timer of the fast start also opened too early. It charged 6.3 pF of gate from a current mirrored off the pmos gate line and opened about 0.2 ms after the core started, before the end of a 1 ms ramp, so vmid was still 3.7 mV off at 12 ms at ff_hot.

The filter now has two poles (3 MOhm of divider into 66 pF, then 12 MOhm into 15 pF), 370 to 590 Hz at -3 dB. It cuts 20 kHz harder than the single pole did (52 dB at vmidr at ss_cold against 45 dB) and after a 20 mV supply step vmid comes within 1 mV in 0.65 to 1.04 ms (scratch transient of the bias block), so the fast start was removed. `ripple` reads 0.44 nA at ff_hot, and `vmid_settle` reads at most 2.6 ms.

For area the divider was later cut to 1.2 MOhm with the first pole on a strip of its own, 2.6 MOhm into 59 pF of gate and then 7.8 MOhm into 29 pF, for the same s^2 term (the note "Area of the bias, band-pass and demodulator blocks" gives the responses). `vmid_settle` then reads 2.31, 1.71 and 3.04 ms at tt, ss_cold and ff_hot (schematic bias block).
