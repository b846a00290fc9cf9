# Output offset after the demodulator

The output reads 2 Vos of the demodulator inverter and 3 Vos of the low-pass op-amp (its DC noise gain), and the band-pass offset is removed by the demodulator. The stretch row allows 5 nA at 3 sigma, about 6.4 mV at the output. The inverter is now chopper-stabilised and the low-pass has an op-amp of its own sized for offset and flicker noise.

## Inverter

`opamp_chop` is the shared two-stage op-amp with a chopper at its input pair and at its mirror load. When ch is high m1 takes inn and m3 is the diode, and when ch is low m1 takes inp and m4 is the diode, so the offsets of the pair and of the mirror both change sign while the gain keeps its sign. Every chopper switch is a small lvt transmission gate, since the drains of the loads sit anywhere from 0.8 V to 1.5 V over the corners.

The inverter output is used only while clk is low, so a chopper at the reference frequency would leave the same offset in every low half-period. ch comes from a divide-by-two in `demod_sw` (see the chopper divider note) and changes just after phase a begins, while the band-pass output is selected. The inverter then has the rest of the high half-period to settle, and its offset alternates sign from one low half-period to the next. The low-pass averages the 10 kHz residue. Charge from the input chopper lands on the summing node at the same moment and leaks away through the 200 kOhm pair long before clk falls.

Chopping removes only the offset of the devices ahead of the chopper. What the second stage needs at o1 is the same in both states, so its share stays. With the shared op-amp's output device (32/1) against 16/2 loads, o1 rested 19 mV above the diode node and the inverter kept 0.2 mV of offset in both states (scratch transient at tt, no mismatch). The output device is now two 32/2 devices, the loads' length, so that o1 rests at the diode voltage at every corner, and the residue fell to 0.05 mV. In a mismatch sample where the inverter alone has 2.0 mV, the two low half-periods read +3.90 mV and -4.22 mV at the inverter output and their mean equals the band-pass offset within 5 uV (scratch transient, seed 3, tt).

## Low-pass op-amp

`opamp_lp` keeps only two pairs of devices ahead of its gain: an nfet_01v8_lvt pair of 600/20 in weak inversion and pfet_01v8_lvt loads of 10/20 in strong inversion, whose gm is about a quarter of the pair's. Its output stage is described in the low-pass output stage note. Figures from scratch runs of the op-amp alone as a follower at vmid:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sigma(Vos), 60 mismatch samples at tt | 0.19 mV | | |
| systematic offset | 0.02 mV | -0.06 mV | 0.14 mV |
| input noise at 1 Hz (.noise) | 0.25 uV/rtHz | 0.24 uV/rtHz | 0.27 uV/rtHz |
| input noise at 10 Hz (.noise) | 0.085 uV/rtHz | 0.084 uV/rtHz | 0.093 uV/rtHz |
| open-loop gain | 73.1 dB | 72.0 dB | 72.8 dB |

The same follower deck reads a sigma(Vos) of 0.24 mV for the 120/12 pair, so the loads now carry most of the offset. These figures are for the op-amp before its redesign for supply rejection. The present op-amp keeps the same pair and loads ahead of its gain and adds nmos cascodes, which hold both pair drains at one voltage, so its systematic offset at the low-pass output stays at -0.04, +0.50 and -0.64 mV at tt, ss_cold and ff_hot (scratch operating point of the low-pass alone, schematic). Through the noise gain of 3 and the channel gain of 1.273 mV/nA, 0.25 uV/rtHz is 0.58 pA/rtHz at the input at 1 Hz, and about 1.2 pA rms in 0.1 to 10 Hz if the noise is 1/f. The noise figures are estimates from .noise of the op-amp alone. The chopper moves the inverter's flicker noise to 10 kHz and its odd harmonics, so none of it is counted here. ngspice has no periodic noise analysis, so that part is not simulated.

## Attempts

| attempt | change | output_offset at tt | why it fell short |
|---|---|---|---|
| 1 | starting point: shared op-amp in the inverter and the low-pass | -26.6 to +23.6 nA, 30 samples | 3 Vos and 2 Vos of op-amps with sigma near 3.0 mV and 2.6 mV |
| 2 | low-pass op-amp with a 60/12 pair; inverter chopped, divider of transmission-gate latches, inverter output device 32/1 | -3.18 to +0.77 nA, 4 samples only | the divider missed toggles now and then, so the inverter offset reached the output in some periods, and the inverter kept 0.2 mV of systematic offset |
| 3 | divider of clocked inverters, inverter output device at the loads' length | -2.23 to +2.92 nA, 30 samples (mean +0.34 nA, sigma 0.86 nA) | met |
| 4 | low-pass pair doubled to 120/12 for flicker noise | -1.69 to +2.37 nA, 30 samples (mean +0.34 nA, sigma 0.68 nA) | met; the low-pass offset is most of what is left |
| 5 | low-pass pair 600/20, output mirror 16/8 and new filter values for the channel noise row (see the low-pass noise note) | -1.06 to +1.49 nA, 30 samples (mean +0.21 nA, sigma 0.43 nA) | met |
| 6 | low-pass op-amp with nmos cascodes on the pair and an nmos output stage for supply rejection, resistors 1.15 times (note Low-pass supply rejection at 100 kHz) | -1.39 to +1.25 nA, 30 samples (mean -0.07 nA, sigma 0.44 nA) | met |

Attempt 6 is the present design. Its 30 samples read -1.07 nA to +0.85 nA and the measured gain 1.318 to 1.325 mV/nA (`signoff sim signoff/fourel.toml offset --corner tt --samples 30`, extracted TIA core, schematic elsewhere). In attempt 5 the 30 samples read -0.65 nA to +1.25 nA and the measured gain 1.320 to 1.327 mV/nA (`signoff sim signoff/fourel.toml offset --corner tt --samples 30`, schematic). Attempt 4 was made for the 0.1 to 10 Hz noise figure: with the 60/12 pair the op-amp's noise at 1 Hz was 0.83 uV/rtHz at tt and 0.91 uV/rtHz at ff_hot, which with the front end's 3.4 pA rms would have put the channel near 5.4 pA rms. In attempt 4 the 30 samples read -0.96 nA to +1.68 nA and the measured gain 1.322 to 1.327 mV/nA (`signoff sim signoff/fourel.toml offset --corner tt --samples 30`, schematic).

## Low-pass noise in the channel

The low-pass is held by the channel's noise row model_noise, at most 5 pA rms in 0.1 to 10 Hz referred to the input. The model adds the low-pass's own .noise at its output, with its megohm resistors and the op-amp's flicker, to the folded front end and the inverter's white floor. The model reads 3.73, 3.98 and 4.88 pA rms at tt, ss_cold and ff_hot (`signoff sim signoff/fourel.toml model`, extracted TIA core, schematic elsewhere), and the low-pass noise note gives each part.

At full scale on the highest-gain crossing (tt, res high, cap low, 1.62 V, -40 C) the output reaches 1.48 V and the low-pass output pmos keeps 65 mV of saturation margin (`make headroom`, schematic).
