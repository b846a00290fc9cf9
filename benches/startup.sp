bias start-up after a supply ramp
.include cells/bias.spice

* supply ramps from zero, or from its full value with the core held off
.param tramp=1u held=0
vdd vdd 0 dc {vdd} pwl(0 {held*vdd} {tramp} {vdd})
.ic v(xb.xcore.vbp)={held*vdd} v(xb.xcore.vbn)=0

xb vdd 0 vmid vmid ibt ibb ibd ibl bias
cv vmid 0 10p

* the reference operating point is steered onto the on state
.nodeset v(xb.xcore.vbn)=0.6

* sinks return to the supply, ibt through a 1 kohm sense resistor
* the drop is read as a voltage because the branch current of a source rings
rst vdd ibt 1k
vsb vdd ibb 0
vsd vdd ibd 0
vsl vdd ibl 0

.control
set num_threads=1

* started value
op
let iref = (v(vdd) - v(ibt))/1k
let on_ok = iref gt 1e-6
if on_ok = 0
  echo "startup reference operating point is not on"
  let iref = 1e-6
end
set irefv = $&iref
set onv = $&on_ok

* supply on, core held off at the start
* tlast and final start at failing values, since a failed measure keeps an old one
* tlast is measured only when the current has settled, so a core that never starts prints 1e6
alterparam held=1
alterparam tramp=1n
reset
tran 2n 41u 0 2n uic
let iref_run = (v(vdd) - v(ibt))/1k
let err = abs(iref_run - $irefv)/$irefv
let final = 1
let tlast = 1
meas tran final find err at=40u
let settle = 1e6
if final lt 0.02
  meas tran tlast when err=0.02 cross=last
  let settle = tlast*1e6
end
set heldv = $&settle

* start-up node and bias current over the last 5 us of the held run
* steps of 2 ns resolve a ring of the start-up loop up to about 50 MHz
let st_peak = 10
let iref_pp = 1
meas tran st_peak max v(xb.xcore.st) from=36u to=41u
meas tran iref_pp pp iref_run from=36u to=41u
set stv = $&st_peak
set ppv = $&iref_pp

* 1 us ramp
alterparam held=0
alterparam tramp=1u
reset
tran 10n 41u uic
let err = abs((v(vdd) - v(ibt))/1k - $irefv)/$irefv
let final = 1
let tlast = 1
meas tran final find err at=40u
let settle = 1e6
if final lt 0.02
  meas tran tlast when err=0.02 cross=last
  let settle = (tlast - 1u)*1e6
  if settle lt 0
    let settle = 0
  end
end
set fastv = $&settle

* 1 ms ramp
alterparam tramp=1m
reset
tran 1u 1.1m uic
let err = abs((v(vdd) - v(ibt))/1k - $irefv)/$irefv
let final = 1
let tlast = 1
meas tran final find err at=1.1m
let settle = 1e6
if final lt 0.02
  meas tran tlast when err=0.02 cross=last
  let settle = (tlast - 1m)*1e6
  if settle lt 0
    let settle = 0
  end
end
set slowv = $&settle

* worst of the three, or a failing figure when the reference is off
compose runs values $heldv $fastv $slowv
let settle = vecmax(runs)
if $onv = 0
  let settle = 1e6
end
let iref_ua = $irefv*1e6
let st_mv = $stv*1e3
let ripple_pct = $ppv/$irefv*100
echo "settle_us = $&settle"
echo "settle_held_us = $heldv"
echo "settle_fast_us = $fastv"
echo "settle_slow_us = $slowv"
echo "iref_ua = $&iref_ua"
echo "st_mv = $&st_mv"
echo "ripple_pct = $&ripple_pct"
.endc
.end
