channel error from supply ripple at the carrier frequency
.include benches/fourel_fixture.inc

.control
set num_threads=1
save v(out) v(vmid) v(vdd)

* dark, quiet supply
alterparam ipk=0
reset
op
let op_ok = abs(v(vmid) - 0.46*v(vdd)) lt 0.05 and abs(v(out) - v(vmid)) lt 0.1
set opv = $&op_ok
let supply = v(vdd)
set supplyv = $&supply
tran 20n 5m 0 100n
let vdiff = v(out) - v(vmid)
let vout = 1e9
meas tran vout avg vdiff from=3m to=5m
set dark = $&vout

* dark, 20 mV at 20 khz in phase with the reference edge
* The fixture's supply source runs at 100 khz, so its sine is replaced after each reset.
reset
alter @vdd[sin] = [ $supplyv 20m 20k 0 0 0 ]
tran 20n 5m 0 100n
let vdiff = v(out) - v(vmid)
let vout = 1e9
meas tran vout avg vdiff from=3m to=5m
set r0 = $&vout

* dark, ripple in quadrature
* The sine is delayed by a quarter period rather than given a 90 degree phase, so
* that it starts at the supply's mean and the operating point is not taken at its peak.
reset
alter @vdd[sin] = [ $supplyv 20m 20k 12.5u 0 0 ]
tran 20n 5m 0 100n
let vdiff = v(out) - v(vmid)
let vout = 1e9
meas tran vout avg vdiff from=3m to=5m
set r90 = $&vout

* gain at this corner from 100 nA peak, quiet supply
alterparam ipk=100n
reset
tran 20n 5m 0 100n
let vdiff = v(out) - v(vmid)
let vout = 1e9
meas tran vout avg vdiff from=3m to=5m
set lit = $&vout

* within 6 dB of the nominal 1.273 mV/nA, or the figure fails
let gain = ($lit - $dark)/100
let e0 = $r0 - $dark
let e90 = $r90 - $dark
let error_na = 1e6
let gain_mv_per_na = 1e6
let e0_mv = 1e6
let e90_mv = 1e6
let measured = abs($dark) lt 1e8 and abs($r0) lt 1e8 and abs($r90) lt 1e8 and abs($lit) lt 1e8
let gain_ok = gain gt 1.273e-3/1.9953 and gain lt 1.273e-3*1.9953
if measured and gain_ok and $opv
  let error_na = sqrt(e0^2 + e90^2)/gain
  let gain_mv_per_na = gain*1e3
  let e0_mv = e0*1e3
  let e90_mv = e90*1e3
end
if measured and gain_ok = 0
  let gain_mv_per_na = gain*1e3
  echo "gain outside 6 dB of nominal"
end
if $opv = 0
  echo "operating point not converged to the expected state"
end
echo "error_na = $&error_na"
echo "gain_mv_per_na = $&gain_mv_per_na"
echo "e0_mv = $&e0_mv"
echo "e90_mv = $&e90_mv"
.endc
.end
