opamp open loop
.include cells/opamp.spice
vdd vdd 0 {vdd}
vin inp 0 dc {vdd/2} ac 1
ib ib 0 4u
xop inp inn out ib vdd 0 opamp
* dc feedback through a large rc, open loop at ac
rf out inn 1g
cf inn 0 1
cl out 0 5p
.control
set num_threads=1
op
print v(out) v(xop.tail) v(xop.o1) i(vdd)
ac dec 20 10 1e9
let g = db(v(out))
let ph = 180/pi*cph(v(out))
meas ac a0 find g at=10
meas ac gbw when g=0
meas ac phase find ph when g=0
print a0 gbw phase
.endc
.end
