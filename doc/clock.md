# Clock sweep

Written by `make clock` from `signoff sim sweeps/clock.toml clock` at tt,ss_cold,ff_hot through scripts/record_sweep.py.
Each value is the change of the DC output for 100 nA peak, in per cent, against the output with the nominal clock
(50 % duty, 10 ns edges, 20 kHz), on the channel's schematic with the extracted TIA core.
The deck is benches/clock.sp, and the datasheet's clock requirements are read from this table.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| clock_duty_40 | at least -2.5, at most 2.5 % | -15.29 (missed) | 0.2462 | -32.65 (missed) |
| clock_duty_45 | at least -2.5, at most 2.5 % | -5.468 (missed) | 2.681 (missed) | -14.58 (missed) |
| clock_duty_48 | at least -2.5, at most 2.5 % | -1.621 | 1.684 | -5.313 (missed) |
| clock_duty_49 | at least -2.5, at most 2.5 % | -0.7116 | 0.9381 | -2.561 (missed) |
| clock_duty_51 | at least -2.5, at most 2.5 % | 0.5151 | -1.139 | 2.361 |
| clock_duty_52 | at least -2.5, at most 2.5 % | 0.8322 | -2.464 | 4.517 (missed) |
| clock_duty_55 | at least -2.5, at most 2.5 % | 0.578 | -7.547 (missed) | 9.647 (missed) |
| clock_duty_60 | at least -2.5, at most 2.5 % | -3.797 (missed) | -19.21 (missed) | 13.44 (missed) |
| clock_edge_100ns | at least -2.5, at most 2.5 % | -0.02887 | -0.04469 | -0.03667 |
| clock_edge_1000ns | at least -2.5, at most 2.5 % | -0.03628 | 0.02021 | -0.008782 |
| clock_frequency_18000 | at least -2.5, at most 2.5 % | 2.825 (missed) | -12.01 (missed) | 19.18 (missed) |
| clock_frequency_19000 | at least -2.5, at most 2.5 % | 2.121 | -5.602 (missed) | 9.39 (missed) |
| clock_frequency_19500 | at least -2.5, at most 2.5 % | 1.218 | -2.696 (missed) | 4.626 (missed) |
| clock_frequency_19800 | at least -2.5, at most 2.5 % | 0.5227 | -1.051 | 1.829 |
| clock_frequency_20200 | at least -2.5, at most 2.5 % | -0.5645 | 1.009 | -1.808 |
| clock_frequency_20500 | at least -2.5, at most 2.5 % | -1.49 | 2.442 | -4.481 (missed) |
| clock_frequency_21000 | at least -2.5, at most 2.5 % | -3.213 (missed) | 4.642 (missed) | -8.784 (missed) |
| clock_frequency_22000 | at least -2.5, at most 2.5 % | -7.201 (missed) | 8.229 (missed) | -16.87 (missed) |

Missed or not run: clock_duty_40 at tt (-15.29); clock_duty_40 at ff_hot (-32.65); clock_duty_45 at tt (-5.468); clock_duty_45 at ss_cold (2.681); clock_duty_45 at ff_hot (-14.58); clock_duty_48 at ff_hot (-5.313); clock_duty_49 at ff_hot (-2.561); clock_duty_52 at ff_hot (4.517); clock_duty_55 at ss_cold (-7.547); clock_duty_55 at ff_hot (9.647); clock_duty_60 at tt (-3.797); clock_duty_60 at ss_cold (-19.21); clock_duty_60 at ff_hot (13.44); clock_frequency_18000 at tt (2.825); clock_frequency_18000 at ss_cold (-12.01); clock_frequency_18000 at ff_hot (19.18); clock_frequency_19000 at ss_cold (-5.602); clock_frequency_19000 at ff_hot (9.39); clock_frequency_19500 at ss_cold (-2.696); clock_frequency_19500 at ff_hot (4.626); clock_frequency_20500 at ff_hot (-4.481); clock_frequency_21000 at tt (-3.213); clock_frequency_21000 at ss_cold (4.642); clock_frequency_21000 at ff_hot (-8.784); clock_frequency_22000 at tt (-7.201); clock_frequency_22000 at ss_cold (8.229); clock_frequency_22000 at ff_hot (-16.87).
