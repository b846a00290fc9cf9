# ADC sampling instant on vmid

The ADC shares a 10 pF capacitor, reset to vss, with vmid for 1 us once per reference period. `vmid_kick` first read this at one instant, 5 us after the rising edge of clk, where the output error was 0.44 nA at ff_hot (10 pF on vmid, `vmid_kick` before the sweep, schematic). The bench now sweeps the instant over the whole period, and the worst instant lies just before a clock edge. The project row vmid_adc_load (at most 1 nA) is missed at ff_hot.

| vmid load | tt | ss_cold | ff_hot |
|---|---|---|---|
| 10 pF | 0.66 nA at 48.75 us | 0.50 nA at 20.63 us | 1.19 nA at 48.75 us |
| 1 nF | 0.61 nA at 48.75 us | 0.80 nA at 23.75 us | 0.72 nA at 48.75 us |

Each figure is the settled output at the worst of sixteen instants 3.125 us apart, from `signoff sim signoff/fourel.toml vmid_kick` at that corner (schematic). The instant is the start of the 1 us share after the rising edge of clk, which falls at 25 us. A finer screen on the low-pass prediction at ff_hot with 10 pF, 0.78 us apart around 48.75 us, read 1.23 nA there and 0.91 nA and 0.71 nA on either side, so the peak is narrow and the sweep lands on it.

A share from 48.75 us to 49.75 us pulls vmid down by about 115 mV at ff_hot with 10 pF on vmid and by 8.5 mV with 1 nF, and clk rises 0.25 us after it ends. At ss_cold the worst share ends 0.25 us (1 nF) or 3.4 us (10 pF) before clk falls. The TIA input follows vmid, so the photodiode's 21 pF turns the dip and its recovery into a current pulse of zero net charge. The demodulator cancels such a pulse only when all of it, as stretched by the TIA and the band-pass, falls in one half-period, which is the likely reason for the peaks at the edges. This path has not been separated from the others in a run.

## Fix

Open. The row is missed at ff_hot and stands unmet until it is mended. Two directions follow from the figures above. More capacitance of the bias block's own on vmid lowers the dip (the vmid buffer load note found 100 pF of gate to halve the error at the 5 us instant, against 51 pF now), at the cost of the follower's margin at the small-load end. A faster recovery of vmid through the buffer and its isolating resistor would end the pulse before the edge. Stating a sampling window that keeps the share clear of the clock edges would change the interface that the README promises, and is not taken as a fix.
