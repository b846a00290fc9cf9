channel dc error from the adc sampling vmid
.include benches/fourel_fixture.inc

.param sample=0 decouple=0

* decoupling beside the adc's 10 pF, for the largest stated vmid load
cdecouple vmid 0 {decouple}

* adc vmid sampler
* the 10 pF is reset to vss, then shared with vmid for 1 us starting 5 us after each rising clock edge
csample hold 0 10p
xconn vmid gconn hold 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xconp vmid gconp hold vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreset hold greset 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sampler gate drive
vconn gconn 0 pulse(0 {vdd*sample} 5u 10n 10n 1u 50u)
vconp gconp 0 pulse({vdd} {vdd*(1-sample)} 5u 10n 10n 1u 50u)
vreset greset 0 pulse({vdd} 0 3u 10n 10n 5u 50u)

.control
set num_threads=1
save v(out) v(vmid) v(vdd)
set opv = 1

* gain at this corner from 100 nA peak, sampler idle
reset
op
let op_ok = abs(v(vmid) - 0.46*v(vdd)) lt 0.05 and abs(v(out) - v(vmid)) lt 0.1
if op_ok = 0
  set opv = 0
end
tran 20n 5m 0 100n
let vdiff = v(out) - v(vmid)
let vout = 1e9
meas tran vout avg vdiff from=3m to=5m
set lit = $&vout

* dark, sampler idle and running, at 10 pF and at 1 nF on vmid
alterparam ipk=0
foreach load 0 990p
  alterparam decouple = $load

  alterparam sample=0
  reset
  op
  let op_ok = abs(v(vmid) - 0.46*v(vdd)) lt 0.05 and abs(v(out) - v(vmid)) lt 0.1
  if op_ok = 0
    set opv = 0
  end
  tran 20n 5m 0 100n
  let vdiff = v(out) - v(vmid)
  let vout = 1e9
  meas tran vout avg vdiff from=3m to=5m
  set dark = $&vout

  alterparam sample=1
  reset
  tran 20n 5m 0 100n
  let vdiff = v(out) - v(vmid)
  let vout = 1e9
  let vmid_avg = 1e9
  let vmid_min = -1e9
  meas tran vout avg vdiff from=3m to=5m
  meas tran vmid_avg avg v(vmid) from=3m to=5m
  meas tran vmid_min min v(vmid) from=3m to=5m
  let shift = vout - $dark
  let kick = vmid_avg - vmid_min
  let measured = abs($dark) lt 1e8 and abs(vout) lt 1e8 and abs(kick) lt 1e8
  if measured = 0
    let shift = 1e6
    let kick = 1e6
  end
  if $load = 0
    set dark_small = $dark
    set shift_small = $&shift
    set kick_small = $&kick
  else
    set shift_large = $&shift
    set kick_large = $&kick
  end
end

* within 6 dB of the nominal 1.273 mV/nA, or the figure fails
let gain = ($lit - $dark_small)/100
let gain_ok = abs($lit) lt 1e8 and gain gt 1.273e-3/1.9953 and gain lt 1.273e-3*1.9953
let error_na = 1e6
let error_10p_na = 1e6
let error_1n_na = 1e6
if gain_ok and $opv
  let error_10p_na = abs($shift_small)/gain
  let error_1n_na = abs($shift_large)/gain
  let error_na = error_10p_na
  if error_1n_na gt error_10p_na
    let error_na = error_1n_na
  end
end
if gain_ok = 0
  echo "gain outside 6 dB of nominal"
end
if $opv = 0
  echo "operating point not converged to the expected state"
end
let dark_shift_10p_mv = $shift_small*1e3
let dark_shift_1n_mv = $shift_large*1e3
let kick_10p_mv = $kick_small*1e3
let kick_1n_mv = $kick_large*1e3
let gain_mv_per_na = gain*1e3
echo "error_na = $&error_na"
echo "error_10p_na = $&error_10p_na"
echo "error_1n_na = $&error_1n_na"
echo "dark_shift_10p_mv = $&dark_shift_10p_mv"
echo "dark_shift_1n_mv = $&dark_shift_1n_mv"
echo "kick_10p_mv = $&kick_10p_mv"
echo "kick_1n_mv = $&kick_1n_mv"
echo "gain_mv_per_na = $&gain_mv_per_na"
.endc
.end
