# Start-up device cover over the corners

The start-up row is read from three runs: the supply on with the core held in its zero-current state, a 1 us ramp and a 1 ms ramp. Only the held run and the 1 us ramp test the start-up device, because the slow ramp lets leakage start the core before the ramp ends. With the device left open (the fault `startup_open`), the core stays off at tt and ss_cold, while at ff_hot leakage starts it within the row.

| corner | held run | 1 us ramp | 1 ms ramp | settle_us, device open | settle_us, device in place |
|---|---|---|---|---|---|
| tt | never starts | never starts | never starts | 1e6 (missed) | 0.51 |
| ss_cold | never starts | never starts | never starts | 1e6 (missed) | 0.90 |
| ff_hot | 13.3 us | 8.38 us | 0 | 13.3 (met) | 0.48 |

These are `signoff sim signoff/fourel.toml startup` runs on the schematic, with and without the fault's patch. The fault is caught by the startup row at tt and ss_cold only, so ff_hot does not test the device there. The row startup_crossings takes the same bench to −40 °C and 125 °C with 1.62 V and 1.98 V at each corner. With the device open it misses at every corner. At ff_hot the core never starts at −40 °C, while at 125 °C leakage starts it within the row (14.8 us at 1.62 V, 13.3 us at 1.98 V).

## Failed measure with the device open

The bench first kept `tlast` in the bench's may_fail list, so a failed measure passed with the value of an earlier run. Without that entry, signoff voided the tt and ss_cold runs of the fault ("the measure tlast found nothing"), since a core that never starts never crosses the 2 % band. The row still failed, but without a figure. `tlast` and `final` now start each run at failing values, and `tlast` is measured only once the current at the end of the run is within 2 %, so a core that never starts prints 1e6 with no failed measure.
