* stand-in channel: output above vmid in proportion to ipk, with a 20 kHz ripple
* gain and sign are parameters, dark is a fixed output offset
* the lit output rises over 0.5 ms, as the low-pass settles, and is absent at the operating point
.param ipk=100n ripple=0 delay=0 gain=1.273e6 dark=0 load=6k
vdd vdd 0 dc {vdd}
rload vdd 0 {load}
vmid vmid 0 dc {0.46*vdd}
bout out 0 v = v(vmid) + {dark} + {gain}*{ipk}*(1 - exp(-time/0.5m)) + 5m*sin(2*3.14159265*20e3*time)
