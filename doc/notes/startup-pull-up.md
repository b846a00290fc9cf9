# Start-up pull-up stronger than its sink at cold and high supply

The start-up node `st` was pulled up by two 0.42/10 µm pfets in series with their gates on vss, and pulled down by one 2/1 µm nfet on vbn, whose W/L equals the diode's. The pull-up sources 0.31 µA to 0.95 µA over the corners and the supply range, most at −40 °C and 1.98 V, and at −40 °C and 1.98 V the sink could not take that current with `st` low. At −40 °C and 1.98 V with typical or fast devices, `st` therefore rose to 0.57 V to 0.61 V once the core ran, the start-up device xmst stayed on (51 nA at tt, 213 nA at ff), and the loop st, xmst, vbp, vbn, xmsn, st closed with `st` as its dominant pole. At ff with high passives that loop oscillated by itself.

The corners tt, ss_cold and ff_hot and the earlier crossings never put typical or fast devices at −40 °C with 1.98 V, so no bench saw it. The startup bench now reads `st` and the peak-to-peak TIA bias current over the last 5 µs of its held run at 2 ns steps, and the rows startup_release and bias_ripple hold them at the four crossings of supply and temperature at every corner, and under mismatch at −40 °C and 1.98 V at tt and ff_hot. On the former circuit (`signoff sim signoff/fourel.toml startup` at each corner):

| case | st_mv | ripple_pct | settle_us |
|---|---|---|---|
| ff_hot at −40 °C, 1.98 V | 674 | 11.1 | never (1 µs ramp) |
| tt at −40 °C, 1.98 V | 570 | 0.003 | 0.31 |
| tt at −40 °C, 1.98 V, 8 mismatch samples | 74 to 615, 7 over 100 mV | 0.003 at most | 0.70 at most |

In the whole channel at ff_hot's passives, −40 °C and 1.98 V, the TIA output carried 10.2 mV peak to peak in the dark (scratch deck on `signoff sim`, 0.5 ns steps).

The pull-up is now four 0.42/10 µm pfets in series, which halves its current, and the sink is four 2/1 µm units, so that it can take several times the diode current. On the repaired circuit the same runs give:

| case | st_mv | ripple_pct | settle_us |
|---|---|---|---|
| tt, ss_cold, ff_hot, each at −40 °C and 125 °C with 1.62 V and 1.98 V | 1.9 to 6.8 | 0.0034 at most | 0.38 to 1.98 |
| tt, ss_cold and ff_hot at −40 °C, 1.98 V, 8 mismatch samples each | 4.0 to 7.9 | 0.0042 at most | |
| ff with nominal passives at −40 °C, 1.98 V, 8 mismatch samples (`signoff sim sweeps/crossings.toml startup --corner ff_cold_highv --samples 8`) | 5.3 to 7.0 | 0.0037 at most | 0.57 at most |

xmst now carries 0.013 nA at most at the operating point (125 °C), the pull-up 0.16 µA to 0.47 µA, and the TIA dark output ring at ff_hot's passives, −40 °C and 1.98 V is below 1 µV. The TIA bias current at tt, ss_cold and ff_hot is unchanged (10.22 µA, 9.63 µA and 11.32 µA in the startup bench), because `st` already sat below 90 mV there. At ff, −40 °C, 1.98 V the TIA sink current falls from 10.62 µA to 8.29 µA, since the start-up device no longer adds to the reference current.
