channel dc error from the adc sampling vmid
.include benches/fourel_fixture.inc

.param sample=0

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

* dark, sampler idle
alterparam ipk=0
reset
op
let op_ok = abs(v(vmid) - 0.46*v(vdd)) lt 0.05 and abs(v(out) - v(vmid)) lt 0.1
set opv = $&op_ok
tran 20n 5m 0 100n
let vdiff = v(out) - v(vmid)
let vout = 1e9
meas tran vout avg vdiff from=3m to=5m
set dark = $&vout

* dark, sampler running
alterparam sample=1
reset
op
let op_ok = $opv and abs(v(vmid) - 0.46*v(vdd)) lt 0.05 and abs(v(out) - v(vmid)) lt 0.1
set opv = $&op_ok
tran 20n 5m 0 100n
let vdiff = v(out) - v(vmid)
let vout = 1e9
let vmid_avg = 1e9
let vmid_min = -1e9
meas tran vout avg vdiff from=3m to=5m
meas tran vmid_avg avg v(vmid) from=3m to=5m
meas tran vmid_min min v(vmid) from=3m to=5m
set sampled = $&vout
let kick = vmid_avg - vmid_min
set kick = $&kick

* gain at this corner from 100 nA peak, sampler idle
alterparam ipk=100n
alterparam sample=0
reset
op
let op_ok = $opv and abs(v(vmid) - 0.46*v(vdd)) lt 0.05 and abs(v(out) - v(vmid)) lt 0.1
set opv = $&op_ok
tran 20n 5m 0 100n
let vdiff = v(out) - v(vmid)
let vout = 1e9
meas tran vout avg vdiff from=3m to=5m
set lit = $&vout

let gain = ($lit - $dark)/100
let shift = $sampled - $dark
let error_na = 1e6
let dark_shift_mv = 1e6
let kick_mv = 1e6
let gain_mv_per_na = 1e6
let measured = abs($dark) lt 1e8 and abs($sampled) lt 1e8 and abs($lit) lt 1e8 and $kick lt 1e8
if measured and $opv and gain gt 0
  let error_na = abs(shift)/gain
  let dark_shift_mv = shift*1e3
  let kick_mv = $kick*1e3
  let gain_mv_per_na = gain*1e3
end
if $opv = 0
  echo "operating point not converged to the expected state"
end
echo "error_na = $&error_na"
echo "dark_shift_mv = $&dark_shift_mv"
echo "kick_mv = $&kick_mv"
echo "gain_mv_per_na = $&gain_mv_per_na"
.endc
.end
