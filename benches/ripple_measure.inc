* error from 20 mV of supply ripple at $ripple_hz, locked to the reference
save v(out) v(vmid) v(vdd) v(xdut.vd) v(xdut.xlpf.inn)

* operating point, dark
alterparam ipk=0
reset
op
let op_ok = abs(v(vmid) - 0.46*v(vdd)) lt 0.05 and abs(v(out) - v(vmid)) lt 0.1
set opv = $&op_ok
let supply = v(vdd)
set supplyv = $&supply

* dark, quiet supply
tran 20n 300u 0 100n
.include benches/lowpass_average.inc
set dark = $&predicted

* dark, ripple in phase with the reference edge
reset
alter @vdd[sin] = [ $supplyv 20m $ripple_hz 0 0 0 ]
tran 20n 300u 0 100n
.include benches/lowpass_average.inc
set r0 = $&predicted

* dark, ripple in quadrature
* The sine is delayed by a quarter period rather than given a 90 degree phase, so that
* it starts at the supply's mean and the operating point is not taken at its peak.
let quarter = 0.25/$ripple_hz
set quarter = $&quarter
reset
alter @vdd[sin] = [ $supplyv 20m $ripple_hz $quarter 0 0 ]
tran 20n 300u 0 100n
.include benches/lowpass_average.inc
set r90 = $&predicted

* gain from 100 nA peak, quiet supply, and the prediction checked on the settled output
.include benches/lowpass_gain.inc

let error_na = 1e6
let gain_mv_per_na = $gain*1e3
let e0_mv = 1e6
let e90_mv = 1e6
let measured = abs($dark) lt 1e8 and abs($r0) lt 1e8 and abs($r90) lt 1e8
if measured and $lit_ok and $opv
  let e0 = $r0 - $dark
  let e90 = $r90 - $dark
  let error_na = sqrt(e0^2 + e90^2)/$gain
  let e0_mv = e0*1e3
  let e90_mv = e90*1e3
end
if $opv = 0
  echo "operating point not converged to the expected state"
end
echo "error_na = $&error_na"
echo "gain_mv_per_na = $&gain_mv_per_na"
echo "e0_mv = $&e0_mv"
echo "e90_mv = $&e90_mv"
echo "lowpass_error_pct = $lowpass_pct"
