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
let op_ok = abs(v(vmid) - 0.46*v(vdd)) lt 0.05 and v(xb.xcore.fast) lt 0.1
set vfinalv = $&vfinal
set opv = $&op_ok
let half = v(vdd)/2
set halfv = $&half

* Each run starts from zero on every node and lasts 15 ms. The bypass of the
* filter resistor must open by 10 ms, so that a step at its opening is seen.
* 1 us ramp
alterparam tramp=1u
reset
tran 0.1u 15m 0 1u uic
let err = abs(v(vmid) - $vfinalv)
let last = -1
let final = 1
let open = -1
meas tran last when err=1m cross=last
meas tran final find err at=15m
meas tran open when v(xb.xcore.fast)=$halfv fall=last
let settle = 1e6
if final lt 1m and last gt 0 and open gt 0 and open lt 10m
  let settle = (last - 1u)*1e3
  if settle lt 0
    let settle = 0
  end
end
let open_ms = open*1e3
set fastv = $&settle
set fastopen = $&open_ms

* 1 ms ramp
alterparam tramp=1m
reset
tran 0.1u 15m 0 1u uic
let err = abs(v(vmid) - $vfinalv)
let last = -1
let final = 1
let open = -1
meas tran last when err=1m cross=last
meas tran final find err at=15m
meas tran open when v(xb.xcore.fast)=$halfv fall=last
let settle = 1e6
if final lt 1m and last gt 0 and open gt 0 and open lt 10m
  let settle = (last - 1m)*1e3
  if settle lt 0
    let settle = 0
  end
end
let open_ms = open*1e3
set slowv = $&settle
set slowopen = $&open_ms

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
echo "bypass_open_fast_ramp_ms = $fastopen"
echo "bypass_open_slow_ramp_ms = $slowopen"
echo "vmid_v = $&vmid_v"
.endc
.end
