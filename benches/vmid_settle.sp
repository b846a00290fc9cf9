vmid settling after a supply ramp
.include cells/bias.spice

.param tramp=1m
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})

xb vdd 0 vmid vmid ibt ibb ibd ibl bias
cv vmid 0 10p

* sinks return to the supply
vst vdd ibt 0
vsb vdd ibb 0
vsd vdd ibd 0
vsl vdd ibl 0

.control
set num_threads=1

* final value
op
let vfinal = v(vmid)
let op_ok = abs(v(vmid) - 0.46*v(vdd)) lt 0.05
set vfinalv = $&vfinal
set opv = $&op_ok

* 1 us ramp, from zero on every node
alterparam tramp=1u
reset
tran 0.1u 12m 0 1u uic
let err = abs(v(vmid) - $vfinalv)
let last = -1
let final = 1
meas tran last when err=1m cross=last
meas tran final find err at=12m
let settle = 1e6
if final lt 1m and last gt 0
  let settle = (last - 1u)*1e3
  if settle lt 0
    let settle = 0
  end
end
set fastv = $&settle

* 1 ms ramp, from zero on every node
alterparam tramp=1m
reset
tran 0.1u 12m 0 1u uic
let err = abs(v(vmid) - $vfinalv)
let last = -1
let final = 1
meas tran last when err=1m cross=last
meas tran final find err at=12m
let settle = 1e6
if final lt 1m and last gt 0
  let settle = (last - 1m)*1e3
  if settle lt 0
    let settle = 0
  end
end
set slowv = $&settle

* worst of the two ramps, or a failing figure
let settle_ms = $fastv
if $slowv gt $fastv
  let settle_ms = $slowv
end
if $opv = 0
  echo "operating point not converged to the expected state"
  let settle_ms = 1e6
end
let vmid_v = $vfinalv
echo "settle_ms = $&settle_ms"
echo "settle_fast_ramp_ms = $fastv"
echo "settle_slow_ramp_ms = $slowv"
echo "vmid_v = $&vmid_v"
.endc
.end
