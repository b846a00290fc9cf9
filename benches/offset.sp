untrimmed output offset as input current
.include benches/fourel_fixture.inc

.control
set num_threads=1
save v(out) v(vmid) v(vdd) v(xdut.vd) v(xdut.xlpf.inn)

* operating point, dark
alterparam ipk=0
reset
op
let op_ok = abs(v(vmid) - 0.46*v(vdd)) lt 0.05 and abs(v(out) - v(vmid)) lt 0.2
set opv = $&op_ok

* dark output of this sample, with the clock and chopper running
tran 20n 300u 0 100n
.include benches/lowpass_average.inc
set dark = $&predicted

* gain of this sample from 100 nA peak
.include benches/lowpass_gain.inc

let offset_na = 1e6
let offset_mv = 1e6
if abs($dark) lt 1e8 and $lit_ok and $opv
  let offset_na = $dark/$gain
  let offset_mv = $dark*1e3
end
if $opv = 0
  echo "operating point not converged to the expected state"
end
let gain_mv_per_na = $gain*1e3
echo "offset_na = $&offset_na"
echo "offset_mv = $&offset_mv"
echo "gain_mv_per_na = $&gain_mv_per_na"
echo "lowpass_error_pct = $lowpass_pct"
.endc
.end
