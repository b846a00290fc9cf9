# Clock sweep

Written by `make clock` from `signoff sim sweeps/clock.toml clock` at tt,ss_cold,ff_hot through scripts/record_sweep.py.
Each value is the change of the DC output for 100 nA peak, in per cent, against the output with the nominal clock
(50 % duty, 10 ns edges, 20 kHz), on the channel's schematic with the extracted TIA core.
The deck is benches/clock.sp, and the datasheet's clock requirements are read from this table.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| clock_duty_40 | at least -2.5, at most 2.5 % | -14.96 (missed) | -0.141 | -31.09 (missed) |
| clock_duty_45 | at least -2.5, at most 2.5 % | -5.298 (missed) | 2.494 | -13.79 (missed) |
| clock_duty_48 | at least -2.5, at most 2.5 % | -1.551 | 1.611 | -5 (missed) |
| clock_duty_49 | at least -2.5, at most 2.5 % | -0.6779 | 0.905 | -2.405 |
| clock_duty_51 | at least -2.5, at most 2.5 % | 0.4823 | -1.102 | 2.209 |
| clock_duty_52 | at least -2.5, at most 2.5 % | 0.765 | -2.397 | 4.209 (missed) |
| clock_duty_55 | at least -2.5, at most 2.5 % | 0.4103 | -7.382 (missed) | 8.915 (missed) |
| clock_duty_60 | at least -2.5, at most 2.5 % | -4.11 (missed) | -18.94 (missed) | 12.08 (missed) |
| clock_edge_100ns | at least -2.5, at most 2.5 % | 0.001481 | 0.01527 | -0.01349 |
| clock_edge_1000ns | at least -2.5, at most 2.5 % | 0.00724 | 0.07757 | 0.02023 |
| clock_frequency_18000 | at least -2.5, at most 2.5 % | 2.39 | -11.76 (missed) | 17.92 (missed) |
| clock_frequency_19000 | at least -2.5, at most 2.5 % | 1.894 | -5.459 (missed) | 8.851 (missed) |
| clock_frequency_19500 | at least -2.5, at most 2.5 % | 1.104 | -2.615 (missed) | 4.382 (missed) |
| clock_frequency_19800 | at least -2.5, at most 2.5 % | 0.477 | -1.018 | 1.741 |
| clock_frequency_20200 | at least -2.5, at most 2.5 % | -0.5197 | 0.977 | -1.72 |
| clock_frequency_20500 | at least -2.5, at most 2.5 % | -1.377 | 2.371 | -4.262 (missed) |
| clock_frequency_21000 | at least -2.5, at most 2.5 % | -2.992 (missed) | 4.486 (missed) | -8.391 (missed) |
| clock_frequency_22000 | at least -2.5, at most 2.5 % | -6.778 (missed) | 7.903 (missed) | -16.2 (missed) |

Missed or not run: clock_duty_40 at tt (-14.96); clock_duty_40 at ff_hot (-31.09); clock_duty_45 at tt (-5.298); clock_duty_45 at ff_hot (-13.79); clock_duty_48 at ff_hot (-5); clock_duty_52 at ff_hot (4.209); clock_duty_55 at ss_cold (-7.382); clock_duty_55 at ff_hot (8.915); clock_duty_60 at tt (-4.11); clock_duty_60 at ss_cold (-18.94); clock_duty_60 at ff_hot (12.08); clock_frequency_18000 at ss_cold (-11.76); clock_frequency_18000 at ff_hot (17.92); clock_frequency_19000 at ss_cold (-5.459); clock_frequency_19000 at ff_hot (8.851); clock_frequency_19500 at ss_cold (-2.615); clock_frequency_19500 at ff_hot (4.382); clock_frequency_20500 at ff_hot (-4.262); clock_frequency_21000 at tt (-2.992); clock_frequency_21000 at ss_cold (4.486); clock_frequency_21000 at ff_hot (-8.391); clock_frequency_22000 at tt (-6.778); clock_frequency_22000 at ss_cold (7.903); clock_frequency_22000 at ff_hot (-16.2).
