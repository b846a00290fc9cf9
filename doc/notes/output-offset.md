# Output offset and flicker after the demodulator

The first cut read -26.6 to +23.6 nA at 3 sigma on the `offset` bench (30 samples at tt, schematic) against the 5 nA stretch row. Nearly all of it came from the two op-amps after the demodulator, which both used the shared op-amp with 4/1 pfet_01v8_lvt loads. The output reads 2 Vos of the inverter and 3 Vos of the low-pass op-amp, and their sigma was about 2.6 mV and 3.0 mV.

## Chopped inverter

The inverter output is used only while clk is low, so a chopper at the reference frequency would give it the same offset in every half-period it is used. The inverter is therefore chopped at half the reference frequency. A toggle stage in demod_sw, two latches of clocked inverters driven from the non-overlapping phases, changes ch while phase a is on (clk high), so the inverter has the high half-period to settle and its offset changes sign from one low half-period to the next. The low-pass averages the residue, which sits at 10 kHz. opamp_chop swaps the input gates and also which load device is the diode and which drives o1, so the offsets of both the pair and the mirror alternate.

A scratch transient of the channel with ch saved showed ch rising every 100.0 us at tt, ss_cold, ff_hot and the highest-gain crossing, each time 1.35 ms + k 100 us, just after a rising clock edge.

The first toggle used minimum-length devices, and the simulator flipped its idle latches at a clock breakpoint after long time steps. One micron lengths keep the latch nodes slow enough. The slave loop is skewed towards s1 low so that an operating point taken with the clock held settles on a definite state.

## Low-pass op-amp of its own

The low-pass op-amp (opamp_lp) has a 60/12 nfet_01v8_lvt pair in weak inversion and 10/20 pfet_01v8_lvt loads in strong inversion, so the loads' gm is small against the pair's. Because loads in strong inversion would leave a balanced output pmos with too high a saturation voltage for the full-scale swing, the second stage is fed through mirrors. m5 copies the loads and sits at their gate voltage, so o1 rests at d1, and its current reaches six 40/2 output devices in weak inversion through an nmos and a pmos mirror.

## Results

| attempt | offset at 3 sigma (nA) | run |
|---|---|---|
| shared op-amp in both stages | -26.6 to +23.6 | `offset`, 30 samples, tt, schematic, before this change |
| chopped inverter and opamp_lp | -2.44 to +3.04 | `offset`, 30 samples, tt, schematic (sigma 0.91 nA, 1.21 mV at the output) |

At full scale on the highest-gain crossing (tt, res high, cap low, 1.62 V, -40 C) the output reaches 1.480 V and the low-pass output devices keep 70 mV of saturation margin (scratch run reading Vds - Vdsat of the output pmos over the transient).

## Flicker left

The low-pass op-amp is not chopped. A .noise run of opamp_lp as a follower (scratch deck, ib 2.8 uA) gives 0.83 uV/rtHz at 1 Hz and 0.22 uV/rtHz at 10 Hz at tt (0.79 and 0.21 at ss_cold, 0.91 and 0.24 at ff_hot). With its DC noise gain of 3 and 1.273 mV/nA, that is about 2.0 pA/rtHz at 1 Hz referred to the photodiode current, and about 4.2 pA rms in 0.1 to 10 Hz. Together with the front end's estimated 3.4 pA rms this is near 5.4 pA rms, above the 5 pA that the model's low-frequency noise figure will be held to, so the low-pass op-amp's input pair will need more area or chopping when that figure is built.
