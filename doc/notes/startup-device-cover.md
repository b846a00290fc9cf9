# Start-up device cover over the corners

The start-up row is read from three runs: the supply on with the core held in its zero-current state, a 1 us ramp and a 1 ms ramp. Only the held run and the 1 us ramp test the start-up device, because the slow ramp lets leakage start the core before the ramp ends. With the device left open (the fault `startup_open`), the core stays off at tt and ss_cold, while at ff_hot leakage starts it within the row.

| corner | held run | 1 us ramp | 1 ms ramp | settle_us |
|---|---|---|---|---|
| tt | never starts | never starts | 0 | 1e6 (missed) |
| ss_cold | never starts | never starts | never starts | 1e6 (missed) |
| ff_hot | 5.71 us | 2.26 us | 0 | 5.71 (met) |

These are `signoff sim signoff/fourel.toml startup` runs on the schematic with the fault's patch applied. The fault is therefore caught at tt and ss_cold only, and ff_hot does not test the device. With the device in place the row reads 2.98, 2.17 and 0.38 us at tt, ss_cold and ff_hot.

With the bias core built from unit devices and its new vmid filter, the same runs give these figures.

| corner | held run | 1 us ramp | 1 ms ramp | settle_us, device open | settle_us, device in place |
|---|---|---|---|---|---|
| tt | never starts | never starts | never starts | 1e6 (missed) | 2.06 |
| ss_cold | never starts | never starts | never starts | 1e6 (missed) | 1.76 |
| ff_hot | 13.2 us | 8.31 us | 0 | 13.2 (met) | 0.62 |

Leakage still starts the core at ff_hot within the row, now in 13.2 us, so that corner still does not test the device.

## Failed measure with the device open

The bench first kept `tlast` in the bench's may_fail list, so a failed measure passed with the value of an earlier run. Without that entry, signoff voided the tt and ss_cold runs of the fault ("the measure tlast found nothing"), since a core that never starts never crosses the 2 % band. The row still failed, but without a figure. `tlast` and `final` now start each run at failing values, and `tlast` is measured only once the current at the end of the run is within 2 %, so a core that never starts prints 1e6 with no failed measure.
