* stand-in tia core: a one-pole op-amp with rf and cf, its bias pin a resistor from the supply
.param rf=100k cf=4p a0=1e4 pole=100 drift=0 ibias=30u
.subckt tia_core inn out fb vmid ib vdd vss
vdrift shifted vmid dc {drift}
eop oi vss shifted inn {a0}
rop oi op 1k
cop op vss {1/(2*3.14159265*1k*pole)}
eout out vss op vss 1
rf fb inn {rf}
cf fb inn {cf}
rib vdd ib 50k
isupply vdd vss dc {ibias}
.ends tia_core
