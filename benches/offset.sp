untrimmed output offset as input current
.include benches/fourel_fixture.inc

.control
set num_threads=1
save v(out) v(vmid) v(vdd)

* dark output after 3 ms, twenty whole reference periods and ten of the chopper
alterparam ipk=0
reset
op
let op_ok = abs(v(vmid) - 0.46*v(vdd)) lt 0.05 and abs(v(out) - v(vmid)) lt 0.2
set opv = $&op_ok
tran 20n 4m 0 100n
let vdiff = v(out) - v(vmid)
let vout = 1e9
meas tran vout avg vdiff from=3m to=4m
set dark = $&vout

* gain of this sample from 100 nA peak
alterparam ipk=100n
reset
tran 20n 4m 0 100n
let vdiff = v(out) - v(vmid)
let vout = 1e9
meas tran vout avg vdiff from=3m to=4m
set lit = $&vout

let gain = ($lit - $dark)/100
.include benches/gain_check.inc
let offset_na = 1e6
let measured = abs($dark) lt 1e8 and abs($lit) lt 1e8
if measured and gain_ok and $opv
  let offset_na = $dark/gain
end
if $opv = 0
  echo "operating point not converged to the expected state"
end
let offset_mv = $dark*1e3
echo "offset_na = $&offset_na"
let gain_mv_per_na = gain*1e3
echo "offset_mv = $&offset_mv"
echo "gain_mv_per_na = $&gain_mv_per_na"
.endc
.end
