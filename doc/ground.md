# Ground bounce

The photodiode's anode is the substrate, and every stage of the channel refers to its own vss, so any voltage between the substrate under the photodiode and the channel's vss drives the 20 pF of the photodiode like a signal current. The channel cannot tell that current from light. A bounce locked to the reference, at its fundamental or at an odd harmonic, is demodulated to a DC error.

The ground bench (benches/ground.sp) runs the channel dark with 1 mV peak between the anode and the channel's vss at 20 kHz and at 100 kHz, and with 20 mV peak at 100 kHz between the channel's vss and the chip ground that carries the clock source and the ADC loads while the anode stays on the channel's vss. Each case is run in phase with the reference and a quarter period later, and the root-sum-square of the two, divided by the gain measured in the same run, is the error at the worst phase as input current. The chip-ground case is also read at the worst of 16 sampling instants across the reference period.

The table below was written by scripts/record_sweep.py from `make ground` (`signoff sim sweeps/ground.toml ground` at tt, ss_cold and ff_hot, the channel's schematic with the extracted TIA core) and is copied unchanged. The anode rows are sensitivities with no limit of their own.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ground_anode_20k |  nA/mV | 2.563 | 2.645 | 3.189 |
| ground_anode_100k |  nA/mV | 0.5886 | 0.9032 | 0.621 |
| ground_chip_100k | at most 1 nA | 0.02492 | 0.02589 | 0.03581 |
| ground_chip_100k_sampled | at most 1 nA | 0.5244 | 0.6204 | 0.76 |

Every value lies within its row's limits.

The worst anode sensitivity at 100 kHz is 0.90 nA/mV at ss_cold, so a bounce of at most 1.1 mV peak between the substrate under the photodiode and the channel's vss keeps the error within 1 nA. At the 20 kHz carrier the worst is 3.19 nA/mV at ff_hot, 0.31 mV peak for 1 nA. The datasheet asks for substrate taps tied to the channel's vss around the photodiode for that reason. Bounce between the channel's vss and the rest of the chip moves the output by less than 0.04 nA on average and 0.76 nA at the worst sampling instant for 20 mV peak.
