# Phase margin over every crossing

`tia_loop` read the margin at the first fall of the loop gain through 0 dB and took the phase as ngspice gave it, while `loops` took the last crossing. Both now include benches/margin.inc after the two Tian runs. It shifts the continuous phase by whole turns so that its first point lies within 180 degrees of zero, interpolates the margin at every crossing of 0 dB (falling or rising) and keeps the worst. A loop that never crosses, or whose margin is not a number, reads -1e3.

A loop whose low-frequency phase lies near 180 degrees has feedback of the wrong sign, but at exactly 180 degrees the shift can land on either side and read a margin near 270 degrees. The include therefore fails any loop whose first point is more than 90 degrees from zero. The channel's loops start within 25 degrees of zero at every corner.

Every loop of the channel crosses 0 dB once at tt, ss_cold and ff_hot. In the `make check` run of this revision `tia_loop` reads 67.7, 63.2 and 71.5 degrees at tt, ss_cold and ff_hot (extracted core), and `loops` reads these margins (extracted core, other blocks schematic).

| loop | tt | ss_cold | ff_hot |
|---|---|---|---|
| band-pass | 80.3 | 88.8 | 73.7 |
| demodulator inverter | 105.2 | 82.9 | 114.4 |
| low-pass | 64.0 | 56.5 | 70.4 |
| vmid, worst of 10 pF to 1 nF | 57.9 | 54.6 | 63.1 |
| vmid pin, 1 nF | 74.8 | 72.4 | 76.7 |

The read interpolates linearly between the sweep's points. At 50 points a decade it misses the steep phase of a Q of 10 resonance by 1.6 degrees (tests/test_loop_margin.py), which is far below the channel's own margins but sets the tolerance of that test.

## Opened bias parent

The mid-rail buffer's inner loop closes inside the bias parent, so `loops` needs that parent with the op-amp output opened. Its copy now lives in benches/bias_open.inc as the subcircuit `bias_open`, with the op-amp output pair and vmidr as extra ports, and a test compares each of its device lines with cells/bias.spice.
