channel error from supply ripple locked to the reference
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
tran 20n 5m 0 100n
let vdiff = v(out) - v(vmid)
meas tran vout avg vdiff from=3m to=5m
set dark = $&vout

* dark, ripple in phase with the reference edge
alterparam ripple=20m
alterparam delay=0
reset
tran 20n 5m 0 100n
let vdiff = v(out) - v(vmid)
meas tran vout avg vdiff from=3m to=5m
set r0 = $&vout

* dark, ripple in quadrature
* a quarter-period delay rather than a 90 degree phase, so that the operating point
* is taken at the supply's mean and vmid does not drift back during the average
alterparam delay=2.5u
reset
tran 20n 5m 0 100n
let vdiff = v(out) - v(vmid)
meas tran vout avg vdiff from=3m to=5m
set r90 = $&vout

* gain at this corner from 100 nA peak, quiet supply
alterparam ripple=0
alterparam ipk=100n
reset
tran 20n 5m 0 100n
let vdiff = v(out) - v(vmid)
meas tran vout avg vdiff from=3m to=5m
set lit = $&vout

let gain = ($lit - $dark)/100
let e0 = $r0 - $dark
let e90 = $r90 - $dark
let error_na = 1e6
if gain > 0
  let error_na = sqrt(e0^2 + e90^2)/gain
end
if $opv = 0
  echo "operating point not converged to the expected state"
  let error_na = 1e6
end
let gain_mv_per_na = gain*1e3
let e0_mv = e0*1e3
let e90_mv = e90*1e3
echo "error_na = $&error_na"
echo "gain_mv_per_na = $&gain_mv_per_na"
echo "e0_mv = $&e0_mv"
echo "e90_mv = $&e90_mv"
.endc
.end
