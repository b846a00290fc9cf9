# ADC sampling instant on vmid

The ADC shares a 10 pF capacitor, reset to vss, with vmid for 1 us once per reference period. `vmid_kick` first read this at one instant, 5 us after the rising edge of clk, where the output error was 0.44 nA at ff_hot (10 pF on vmid, `vmid_kick` before the sweep, schematic). The bench now sweeps the instant over the whole period, and the worst instant lies just before a clock edge. With the buffer's 713 ohm isolating resistor and 51 pF of gate on vmid, the project row vmid_adc_load (at most 1 nA) was missed at ff_hot.

| vmid load | tt | ss_cold | ff_hot |
|---|---|---|---|
| 10 pF | 0.66 nA at 48.75 us | 0.50 nA at 20.63 us | 1.19 nA at 48.75 us |
| 1 nF | 0.61 nA at 48.75 us | 0.80 nA at 23.75 us | 0.72 nA at 48.75 us |

Each figure is the settled output at the worst of sixteen instants 3.125 us apart, from `signoff sim signoff/fourel.toml vmid_kick` at that corner (schematic, 713 ohm and 51 pF). The instant is the start of the 1 us share after the rising edge of clk, which falls at 25 us. A finer screen on the low-pass prediction at ff_hot with 10 pF, 0.78 us apart around 48.75 us, read 1.23 nA there and 0.91 nA and 0.71 nA on either side, so the peak is narrow and the sweep lands on it.

A share from 48.75 us to 49.75 us pulled vmid down by about 115 mV at ff_hot with 10 pF on vmid and by 8.5 mV with 1 nF, and clk rises 0.25 us after it ends. The TIA input follows vmid, so the photodiode's 21 pF turns the dip and its recovery into a current pulse of zero net charge. The demodulator cancels such a pulse only when all of it, as stretched by the TIA and the band-pass, falls in one half-period.

## Cause

The error does not follow the depth of the dip. Screen runs of the `vmid_kick` netlist at ff_hot (schematic, read on the low-pass prediction after 0.3 ms, 102 pF of gate on vmid) gave these errors for a share starting at 48.75 us with 10 pF on vmid and at 47.19 us with 1 nF. Shares just before the falling edge gave the same figures with the opposite sign.

| change from 713 ohm and 102 pF | 10 pF, 48.75 us | 1 nF, 47.19 us |
|---|---|---|
| none | 1.25 nA | 1.03 nA |
| 200 pF more on vmid (ideal capacitor) | 1.20 nA | 1.02 nA |
| feedback resistor 200 kOhm to 400 kOhm | 1.44 nA | 1.26 nA |
| feedback resistor 200 kOhm to 100 kOhm | 1.07 nA | 0.81 nA |
| isolating resistor 713 ohm to 429 ohm | 0.77 nA | 0.65 nA |

The charge of every share (about 9 pC at ff_hot) comes through the isolating resistor, so the area of the dip of vmid below the op-amp output is that charge times the resistor, whatever the capacitance on vmid. The slow feedback path integrates that area through its 200 kOhm and moves the op-amp output, and vmid then takes a few microseconds to come back. That slow part of the recovery is the likely source of the error when it crosses a clock edge. The error falls from the peak to about zero over 3 to 5 us before the edge in both loads, which fits that time.

Note that with 1 nF the peak lies near 47.19 us, between two instants of the sweep, where the sweep itself reads 0.70 nA at 48.75 us. The 0.72 nA above at ff_hot with 1 nF is therefore below the true worst.

## Attempts

| attempt | change | tt | ss_cold | ff_hot | result |
|---|---|---|---|---|---|
| 1 | gate on vmid 51 pF to 102 pF (14 xcm devices) | not run | 0.61 nA (10 pF), 0.78 nA (1 nF) | 1.12 nA (10 pF), 0.70 nA (1 nF) | missed at ff_hot, the dip fell from 115 mV to 70 mV but the error hardly moved |
| 2 | as 1, and isolating resistor 713 ohm to 429 ohm (l = 2.5 um) | 0.45 nA (10 pF), 0.50 nA (1 nF) | 0.35 nA (10 pF), 0.63 nA (1 nF) | 0.63 nA (10 pF), 0.60 nA (1 nF) | met |

Every figure is `vmid_kick` at that corner (schematic), at the worst instant of the sweep.

## Fix

The isolating resistor is 429 ohm and the bias core carries 102 pF of gate on vmid. vmid_adc_load reads 0.50, 0.63 and 0.63 nA at tt, ss_cold and ff_hot (`vmid_kick`, schematic). The smaller resistor costs the buffer loop 10 to 12 degrees at the small-load end, where vmid_phase_margin now reads 53.1, 51.0 and 57.4 degrees at tt, ss_cold and ff_hot (`loops`, schematic, doc/notes/vmid-buffer-load.md).

A finer screen of the final netlist, 0.78 us apart over the 5 us before each clock edge, found peaks between the sweep's instants. The worst was 0.79 nA at ff_hot with 1 nF (47.97 us, where the sweep reads 0.60 nA at 48.75 us) and 0.50 nA at ss_cold with 10 pF (49.53 us, against 0.35 nA at 48.75 us). At tt the worst stays on an instant of the sweep (0.51 nA with 1 nF at 23.75 us and at 48.75 us). These are low-pass predictions after 0.3 ms, which at the sweep's own instants read from 0 to 22 per cent above the settled output, so the circuit holds the row between those instants as well. The bench now screens those finer instants too, 24 in all. With them, and with the low-noise low-pass, whose 439 pF shunt capacitor returns to vmid, the sign-off run reads 0.50, 0.58 and 0.85 nA at tt, ss_cold and ff_hot (`make check`, `vmid_kick`).
