# Band-pass with a narrow feedback resistor

Drawing the 1.09 MOhm feedback resistor of the band-pass 0.69 um wide instead of 2.85 um wide kept its value but removed most of its body capacitance (about 2.9 pF to the substrate along the strip, now about 0.2 pF). That capacitance had been part of the band-pass, and three things moved when it went.

## Gain and phase at 20 kHz

The distributed capacitance had lifted the centre gain above the ideal R2 / R1 · Ca / (Ca + Cb). With the narrow strips the peak gain fell from 10.73 to 10.26 at tt, and the in-phase gain at 20 kHz fell by 0.51 dB at tt, 0.86 dB at ff_hot and 0.25 dB at ss_cold (scratch AC run of the bias block and band-pass, schematic). The channel bench at tt read -0.18 dB where it had read +0.35 dB.

Raising R2 by 4.5 % won back 0.25 dB at tt but lowered the centre and lost more phase at ff_hot, where the in-phase gain stayed 0.9 dB short. Lowering R1 from 100 kOhm to 95 kOhm raises both the gain and the centre, which gives back the former phase: the in-phase gain at 20 kHz is now within 0.2 dB of before at all three corners, and the centre lies near 18.4 kHz with Q 0.81 and a peak gain of 10.8. R1 stays within the 100 kOhm that noise allows. `channel` reads +0.38, -2.20 and -1.25 dB at tt, ss_cold and ff_hot against +0.35, -2.12 and -1.03 dB before.

## Loop margin

Above a few MHz the band-pass loop gain falls only slowly, from about 8 dB at 5 MHz to 3 to 5 dB at 20 to 50 MHz, a plateau set by the first stage's transconductance times the nulling resistor, and it crosses 0 dB where the op-amp's phase falls fast. A few tenths of a dB of plateau move the crossing far enough to change the margin by 10 to 20 degrees. The wider input pair (see the note "Op-amp tail headroom") raised the transconductance by 16 %, and with the band-pass as it was `loops` read 47.4 degrees at ff_hot against 60.3 before (schematic op-amp, extracted TIA core, as every `loops` figure here).

A nulling resistor of 13 kOhm instead of 15 kOhm gave the band-pass 77.0 and 60.5 degrees at ss_cold and ff_hot, but the vmid follower, which needs that resistor for phase lead near its own crossover, fell to 52.8 degrees at ss_cold. With the narrow R2 added, the same op-amp gave the band-pass only 49.2 degrees at tt. The nulling resistor therefore stays at 15 kOhm, and 3.4 pF (two units of 28.9 um) from the summing node to vss lowers the high-frequency feedback factor instead. At the summing node it leaves the band-pass response unchanged. `loops` now reads 78.2, 87.6 and 68.4 degrees on the band-pass at tt, ss_cold and ff_hot, and 57.7, 54.3 and 62.9 degrees on the follower.

## ADC sampling on vmid

The shunt capacitor was first returned to vmid. `vmid_kick` at ff_hot then read 0.94 nA against the 1 nA row, and 0.96 nA with no shunt capacitor at all, where the band-pass as it was before read 0.83 nA (each with the rest of the channel as now). Returned to vss, as the body capacitance of the wide strips was, it reads 0.77 nA in the same run. The dip of vmid during a sample moves the op-amp's non-inverting input, and with the summing node held to vss the band-pass likely answers it with a step that partly cancels what the TIA passes on. The capacitor goes to vss, and `vmid_kick` reads 0.45, 0.56 and 0.74 nA at tt, ss_cold and ff_hot.
