* stand-in front end: a one-pole op-amp with rf and cf around it, vmid from an ideal source
* drift is an input offset that moves the output off vmid, ibias is the core's supply current
.param rf=100k cf=4p a0=1e4 pole=100 drift=0 ibias=30u
vdd vdd 0 {vdd}
vmid vmid 0 dc {0.46*vdd}
cpd iin 0 20p
cw iin 0 1p

.subckt tia_core inn out fb vmid ib vdd vss
vdrift shifted vmid dc {drift}
eop oi vss shifted inn {a0}
rop oi op 1k
cop op vss {1/(2*3.14159265*1k*pole)}
eout out vss op vss 1
rf fb inn {rf}
cf fb inn {cf}
isupply vdd vss dc {ibias}
.ends tia_core
