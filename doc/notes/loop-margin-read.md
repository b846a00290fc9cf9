# Phase margin over every crossing

`tia_loop` read the margin at the first fall of the loop gain through 0 dB and took the phase as ngspice gave it, while `loops` took the last crossing. Both now include benches/margin.inc after the two Tian runs. It shifts the continuous phase by whole turns so that its first point lies within 180 degrees of zero, interpolates the margin at every crossing of 0 dB (falling or rising) and keeps the worst. A loop that never crosses, or whose margin is not a number, reads -1e3.

A loop whose low-frequency phase lies near 180 degrees has feedback of the wrong sign, but at exactly 180 degrees the shift can land on either side and read a margin near 270 degrees. The include therefore fails any loop whose first point is more than 90 degrees from zero. The channel's loops start within 25 degrees of zero at every corner.

Every loop of the channel crosses 0 dB once at tt, ss_cold and ff_hot, so the figures did not move. `tia_loop` reads 67.3 and 63.0 degrees at tt and ss_cold (extracted core), and `loops` reads these margins (schematic).

| loop | tt | ss_cold | ff_hot |
|---|---|---|---|
| band-pass | 66.8 | 75.0 | 60.3 |
| demodulator inverter | 94.9 | 87.5 | 98.8 |
| low-pass | 65.4 | 65.3 | 66.9 |
| vmid, worst of 10 pF to 1 nF | 63.9 | 60.9 | 69.2 |
| vmid pin, 1 nF | 69.0 | 66.3 | 71.3 |

The read interpolates linearly between the sweep's points. At 50 points a decade it misses the steep phase of a Q of 10 resonance by 1.6 degrees (tests/test_loop_margin.py), which is far below the channel's own margins but sets the tolerance of that test.

## Opened bias parent

The mid-rail buffer's inner loop closes inside the bias parent, so `loops` needs that parent with the op-amp output opened. Its copy now lives in benches/bias_open.inc as the subcircuit `bias_open`, with the op-amp output pair and vmidr as extra ports, and a test compares each of its device lines with cells/bias.spice.
