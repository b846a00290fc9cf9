channel dc error from the adc sampling vmid
.include benches/fourel_fixture.inc

.param sample=0 decouple=0 instant=5u

* decoupling beside the adc's 10 pF, for the largest stated vmid load
cdecouple vmid 0 {decouple}

* adc vmid sampler
* the 10 pF is reset to vss, then shared with vmid for 1 us from the sampling instant in each reference period
csample hold 0 10p
xconn vmid gconn hold 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xconp vmid gconp hold vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreset hold greset 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sampler gate drive
vconn gconn 0 pulse(0 {vdd*sample} {instant} 10n 10n 1u 50u)
vconp gconp 0 pulse({vdd} {vdd*(1-sample)} {instant} 10n 10n 1u 50u)
vreset greset 0 pulse({vdd} 0 {instant-2u} 10n 10n 5u 50u)

.control
set num_threads=1
save v(out) v(vmid) v(vdd) v(xdut.vd) v(xdut.xlpf.inn)

* operating point, sampler idle
reset
op
let op_ok = abs(v(vmid) - 0.46*v(vdd)) lt 0.05 and abs(v(out) - v(vmid)) lt 0.1
set opv = $&op_ok

* gain from 100 nA peak, sampler idle
* Every settled run here is read 2.5 ms after its step, gain and shifts alike, so the little settling
* that the low-pass still owes then cancels in their ratio.
tran 20n 3m 0 100n
let vdiff = v(out) - v(vmid)
let vout = 1e9
meas tran vout avg vdiff from=2.5m to=3m
set lit = $&vout

* sampling instants 3.125 us apart over one reference period, from 5 us after the rising edge,
* and 0.78125 us apart in the shares that end within 5 us before a clock edge, where the error peaks
* Instants past 50 us stand for those just after the edge, so that the reset never needs a negative delay.
set instants = ( 5u 8.125u 11.25u 14.375u 17.5u 20.625u 21.40625u 22.1875u 22.96875u 23.75u 24.53125u 26.875u 30u 33.125u 36.25u 39.375u 42.5u 45.625u 46.40625u 47.1875u 47.96875u 48.75u 49.53125u 51.875u )

* each load: dark with the sampler idle, the instants screened, and the worst one settled
* The screen reads the low-pass prediction after 0.3 ms. The kick's fast edges make it a few per cent
* high, so only the settled output of the worst instant is judged.
alterparam ipk=0
set measured = 1
foreach load 0 990p
  alterparam decouple = $load

  alterparam sample=0
  reset
  tran 20n 3m 0 100n
.include benches/lowpass_average.inc
  set idle_predicted = $&predicted
  let vdiff = v(out) - v(vmid)
  let vout = 1e9
  meas tran vout avg vdiff from=2.5m to=3m
  set idle = $&vout
  if abs(predicted) gt 1e8 or abs(vout) gt 1e8
    set measured = 0
  end

  set screen = 0
  set worst = 5u
  set kick = 0
  alterparam sample=1
  foreach instant $instants
    alterparam instant = $instant
    reset
    tran 20n 300u 0 100n
.include benches/lowpass_average.inc
    let shift = predicted - $idle_predicted
    if abs(predicted) gt 1e8
      set measured = 0
    end
    if abs(shift) gt abs($screen)
      set screen = $&shift
      set worst = $instant
    end
    let vmid_avg = 1e9
    let vmid_min = -1e9
    meas tran vmid_avg avg v(vmid) from=100u to=300u
    meas tran vmid_min min v(vmid) from=100u to=300u
    let dip = vmid_avg - vmid_min
    if dip gt $kick
      set kick = $&dip
    end
  end

  alterparam instant = $worst
  reset
  tran 20n 3m 0 100n
  let vdiff = v(out) - v(vmid)
  let vout = 1e9
  meas tran vout avg vdiff from=2.5m to=3m
  let shift = vout - $idle
  if abs(vout) gt 1e8
    set measured = 0
  end

  let phase = $worst
  if phase gt 49.99u
    let phase = phase - 50u
  end
  if $load = 0
    set idle_small = $idle
    set shift_small = $&shift
    set screen_small = $screen
    set instant_small = $&phase
    set kick_small = $kick
  else
    set shift_large = $&shift
    set screen_large = $screen
    set instant_large = $&phase
    set kick_large = $kick
  end
end

let gain = ($lit - $idle_small)/100
.include benches/gain_check.inc
let error_na = 1e6
let error_10p_na = 1e6
let error_1n_na = 1e6
let screen_10p_na = 1e6
let screen_1n_na = 1e6
if $measured and abs($lit) lt 1e8 and gain_ok and $opv
  let error_10p_na = abs($shift_small)/gain
  let error_1n_na = abs($shift_large)/gain
  let screen_10p_na = abs($screen_small)/gain
  let screen_1n_na = abs($screen_large)/gain
  let error_na = error_10p_na
  if error_1n_na gt error_10p_na
    let error_na = error_1n_na
  end
end
if $opv = 0
  echo "operating point not converged to the expected state"
end
let dark_shift_10p_mv = $shift_small*1e3
let dark_shift_1n_mv = $shift_large*1e3
let instant_10p_us = $instant_small*1e6
let instant_1n_us = $instant_large*1e6
let kick_10p_mv = $kick_small*1e3
let kick_1n_mv = $kick_large*1e3
let gain_mv_per_na = gain*1e3
echo "error_na = $&error_na"
echo "error_10p_na = $&error_10p_na"
echo "error_1n_na = $&error_1n_na"
echo "screen_10p_na = $&screen_10p_na"
echo "screen_1n_na = $&screen_1n_na"
echo "instant_10p_us = $&instant_10p_us"
echo "instant_1n_us = $&instant_1n_us"
echo "dark_shift_10p_mv = $&dark_shift_10p_mv"
echo "dark_shift_1n_mv = $&dark_shift_1n_mv"
echo "kick_10p_mv = $&kick_10p_mv"
echo "kick_1n_mv = $&kick_1n_mv"
echo "gain_mv_per_na = $&gain_mv_per_na"
.endc
.end
