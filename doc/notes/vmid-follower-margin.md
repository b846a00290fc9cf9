# vmid follower phase margin

The vmid follower, the only unity-gain loop built on the shared op-amp, had 45.0 degrees at tt and 42.7 at ss_cold with the ADC's 10 pF on vmid. Lengthening the nulling resistor of the op-amp from about 9.9 kOhm to 14.7 kOhm moves the Miller zero down to give phase lead near crossover, without lowering the GBW that the band-pass needs. The follower now has 54 to 63 degrees, and the other loops kept their margins.
