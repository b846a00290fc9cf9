channel at 100 nA and 500 nA peak
.include benches/fourel_fixture.inc

.control
set num_threads=1
save v(out) v(vmid) v(vdd)

* 100 nA peak
op
let op_ok = abs(v(vmid) - 0.46*v(vdd)) lt 0.05
set opv = $&op_ok
tran 20n 5m 0 100n
let vdiff = v(out) - v(vmid)
meas tran vout avg vdiff from=3m to=5m
set v100 = $&vout

* 500 nA peak
alterparam ipk=500n
reset
tran 20n 5m 0 100n
let vdiff = v(out) - v(vmid)
meas tran vout avg vdiff from=3m to=5m
set v500 = $&vout

let linearity_pct = 1e3
if $v100 > 0
  let linearity_pct = ($v500/(5*$v100) - 1)*100
end
if $opv = 0
  echo "operating point not converged to the expected state"
  let linearity_pct = 1e3
end
let out100_mv = $v100*1e3
let out500_mv = $v500*1e3
echo "linearity_pct = $&linearity_pct"
echo "out100_mv = $&out100_mv"
echo "out500_mv = $&out500_mv"
.endc
.end
