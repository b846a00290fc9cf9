bias start-up after a supply ramp
.include cells/bias.spice

* supply ramps from zero
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
.param tramp=1u

xb vdd 0 vmid vmid ibt ibb ibd ibl bias
cv vmid 0 10p

* the reference operating point is steered onto the on state
.nodeset v(xb.xcore.vbn)=0.6

* sinks return to the supply through sensing sources
vst vdd ibt 0
vsb vdd ibb 0
vsd vdd ibd 0
vsl vdd ibl 0

.control
set num_threads=1

* started value
op
let iref = i(vst)
let on_ok = iref gt 1e-6
if on_ok = 0
  echo "startup reference operating point is not on"
  let iref = 1e-6
end
set irefv = $&iref
set onv = $&on_ok

* 1 us ramp
alterparam tramp=1u
reset
tran 10n 41u uic
let err = abs(i(vst) - $irefv)/$irefv
meas tran final find err at=40u
meas tran tlast when err=0.02 cross=last
let settle = 1e6
if final < 0.02
  let settle = (tlast - 1u)*1e6
  if settle < 0
    let settle = 0
  end
end
set fastv = $&settle

* 1 ms ramp
alterparam tramp=1m
reset
tran 1u 1.1m uic
let err = abs(i(vst) - $irefv)/$irefv
meas tran final find err at=1.1m
meas tran tlast when err=0.02 cross=last
let settle = 1e6
if final < 0.02
  let settle = (tlast - 1m)*1e6
  if settle < 0
    let settle = 0
  end
end
set slowv = $&settle

* worst ramp, or a failing figure when the reference is off
if $slowv > $fastv
  let settle = $slowv
else
  let settle = $fastv
end
if $onv = 0
  let settle = 1e6
end
let iref_ua = $irefv*1e6
echo "settle_us = $&settle"
echo "settle_fast_us = $fastv"
echo "settle_slow_us = $slowv"
echo "iref_ua = $&iref_ua"
.endc
.end
