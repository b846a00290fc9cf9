* gain in V/nA from 100 nA peak against the dark prediction $dark, read through the low-pass prediction
* The settled output of the same run must lie within 2 % of the prediction, or lit_ok is 0.
alterparam ipk=100n
reset
tran 20n 4m 0 100n
.include benches/lowpass_average.inc
let vdiff = v(out) - v(vmid)
let vout = 1e9
meas tran vout avg vdiff from=3m to=4m
let signal = predicted - $dark
let gain = signal/100
let lowpass_error_pct = 1e6
let lit_ok = abs(predicted) lt 1e8 and abs($dark) lt 1e8 and abs(vout) lt 1e8 and abs(signal) gt 1e-6
if lit_ok
  let lowpass_error_pct = 100*(vout - predicted)/signal
end
.include benches/gain_check.inc
if abs(lowpass_error_pct) ge 2
  echo "settled output more than 2 % from the low-pass prediction"
end
let lit_ok = lit_ok and gain_ok and abs(lowpass_error_pct) lt 2
set gain = $&gain
set lit_ok = $&lit_ok
set lowpass_pct = $&lowpass_error_pct
