* stand-in channel for the ambient bench
* the tia input sinks up to ilim and then rises on 100 MOhm, its output moves by 100 kOhm times that current,
* and the output loses the share squeeze of its gain at 5 uA of ambient current
.param ipk=100n ripple=0 delay=0 gain=1.273e6 squeeze=0 ilim=8u offset=2m
vdd vdd 0 dc {vdd}
ipd iin 0 dc {ipk}
xdut iin clk out vmid vdd 0 fourel
vclk clk 0 0

.subckt fourel iin clk out vmid vdd vss
vmid vmid vss dc {0.46*vdd}
vref ref vmid dc {offset}
btia iin ref i = {ilim}*tanh(v(iin, ref)*1/{ilim})
rleak iin ref 100meg
bvt vt vss v = v(vmid) - 1e5*{ilim}*tanh(v(iin, ref)*1/{ilim})
bout out vss v = v(vmid) + {gain}*{ipk}*(1 - {squeeze}*{iamb}/5u)*(1 - exp(-time/0.3m))
.ends fourel
