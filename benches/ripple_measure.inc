* error from 20 mV of supply ripple at $ripple_hz, locked to the reference
save v(out) v(vmid) v(vdd) v(xdut.vd) v(xdut.xlpf.inn)
set sample_from = 100u
set sample_to = 300u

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
.include benches/sampled_read.inc
set dark_plot = $sample_plot
set dark_sampled = $sample_okv

* dark, ripple in phase with the reference edge
reset
alter @vdd[sin] = [ $supplyv 20m $ripple_hz 0 0 0 ]
tran 20n 300u 0 100n
.include benches/lowpass_average.inc
set r0 = $&predicted
.include benches/sampled_read.inc
set r0_plot = $sample_plot
set r0_sampled = $sample_okv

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
.include benches/sampled_read.inc
set r90_plot = $sample_plot
set r90_sampled = $sample_okv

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

* the same error as an adc reads it once a period, at the worst of the 16 instants
let sampled_na = 1e6
let sampled_instant = -1
let sampled = $dark_sampled and $r0_sampled and $r90_sampled
if measured and $lit_ok and $opv and sampled
  let e0_instant = $r0 - $dark + {$r0_plot}.sample_shape - {$dark_plot}.sample_shape
  let e90_instant = $r90 - $dark + {$r90_plot}.sample_shape - {$dark_plot}.sample_shape
  let error_instant = sqrt(e0_instant^2 + e90_instant^2)
  let sampled_na = vecmax(error_instant)/$gain
  let instant = 0
  while instant lt 16
    let reading = error_instant[instant]
    if reading ge vecmax(error_instant)
      let sampled_instant = instant
    end
    let instant = instant + 1
  end
end
if $opv = 0
  echo "operating point not converged to the expected state"
end
echo "error_na = $&error_na"
echo "gain_mv_per_na = $&gain_mv_per_na"
echo "e0_mv = $&e0_mv"
echo "e90_mv = $&e90_mv"
echo "lowpass_error_pct = $lowpass_pct"
echo "sampled_na = $&sampled_na"
echo "sampled_instant = $&sampled_instant"
