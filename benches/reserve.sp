channel error from a 2 kHz interferer 30 dB above the signal
.include benches/fourel_fixture.inc

.param iintpk=3.16u

* interferer, a second photocurrent with its own dc
iint iin 0 dc {iintpk} sin({iintpk} {iintpk} 2k)

.control
set num_threads=1
save v(out) v(vmid) v(vdd) v(xdut.vb) v(xdut.vt)

* signal with interferer
* average over four interferer periods, forty signal periods
op
let op_ok = abs(v(vmid) - 0.46*v(vdd)) lt 0.05 and abs(v(out) - v(vmid)) lt 0.1
set opv = $&op_ok
tran 20n 5m 0 100n
let vdiff = v(out) - v(vmid)
let vbdev = abs(v(xdut.vb) - v(vmid))
let vtdev = abs(v(xdut.vt) - v(vmid))
let vout = 1e9
let vbpk = 1e9
let vtpk = 1e9
meas tran vout avg vdiff from=3m to=5m
meas tran vbpk max vbdev from=3m to=5m
meas tran vtpk max vtdev from=3m to=5m
set with = $&vout
set vbpk = $&vbpk
set vtpk = $&vtpk

* signal alone
alterparam iintpk=0
reset
op
let op_ok = $opv and abs(v(vmid) - 0.46*v(vdd)) lt 0.05 and abs(v(out) - v(vmid)) lt 0.1
set opv = $&op_ok
tran 20n 5m 0 100n
let vdiff = v(out) - v(vmid)
let vout = 1e9
meas tran vout avg vdiff from=3m to=5m
set without = $&vout

let error_pct = 1e6
let vb_peak_v = 1e6
let vt_peak_v = 1e6
let out_with_mv = 1e6
let out_without_mv = 1e6
let measured = abs($with) lt 1e8 and abs($without) lt 1e8 and $vbpk lt 1e8 and $vtpk lt 1e8
let gain = $without/100
.include benches/gain_check.inc
if measured and $opv and gain_ok
  let error_pct = 100*($with - $without)/$without
  let vb_peak_v = $vbpk
  let vt_peak_v = $vtpk
  let out_with_mv = $with*1e3
  let out_without_mv = $without*1e3
end
if $opv = 0
  echo "operating point not converged to the expected state"
end
echo "error_pct = $&error_pct"
echo "vb_peak_v = $&vb_peak_v"
echo "vt_peak_v = $&vt_peak_v"
echo "out_with_mv = $&out_with_mv"
echo "out_without_mv = $&out_without_mv"
.endc
.end
