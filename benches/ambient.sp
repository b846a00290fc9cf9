channel with 5 uA of ambient photocurrent
.include benches/fourel_fixture.inc

.param iamb=0
iamb iin 0 dc {iamb}

.control
set num_threads=1
save v(out) v(vmid) v(vdd) v(iin) v(xdut.vt)

* ambient current at which the tia input moves 1 mV from where it sits in the dark
* The op-amp's own offset puts the input a few mV off vmid, so the move is read from the dark point.
alterparam ipk=0
reset
dc iamb 0 12u 0.05u
let offset = v(iin) - v(vmid)
let offset0 = offset[0]
let err = abs(offset - offset0)
let limit = 0
meas dc limit when err=1m rise=1

* no crossing in the sweep means at least 12 uA, unless the tia is dead in the dark
let limit_ua = limit*1e6
if limit = 0
  let limit_ua = 12
end
if abs(offset0) gt 20m
  echo "tia input is off vmid with no ambient light"
  let limit_ua = 0
end
set limitv = $&limit_ua

* tia output headroom to the rail at 5 uA
alterparam iamb=5u
reset
op
let headroom = v(vdd) - v(xdut.vt)
let headroom_mv = headroom*1e3
set headroomv = $&headroom_mv
let op_ok = abs(v(vmid) - 0.46*v(vdd)) lt 0.05
set opv = $&op_ok

* 100 nA peak with 5 uA ambient
alterparam ipk=100n
reset
tran 20n 5m 0 100n
let vdiff = v(out) - v(vmid)
let vout = 1e9
meas tran vout avg vdiff from=3m to=5m
set lit_ambient = $&vout

* 100 nA peak in the dark
alterparam iamb=0
reset
tran 20n 5m 0 100n
let vdiff = v(out) - v(vmid)
let vout = 1e9
meas tran vout avg vdiff from=3m to=5m
set lit_dark = $&vout

* the dark run is the reference, so its gain must be near nominal
let shift_pct = 1e6
let gain = $lit_dark/100
.include benches/gain_check.inc
if gain_ok and abs($lit_ambient) lt 1e8 and $opv
  let shift_pct = 100*($lit_ambient - $lit_dark)/$lit_dark
end
if $opv = 0
  echo "operating point not converged to the expected state"
end
let out_ambient_mv = $lit_ambient*1e3
let out_dark_mv = $lit_dark*1e3
echo "shift_pct = $&shift_pct"
echo "limit_ua = $limitv"
echo "headroom_mv = $headroomv"
echo "out_ambient_mv = $&out_ambient_mv"
echo "out_dark_mv = $&out_dark_mv"
.endc
.end
