tia input-referred noise
.include benches/tia_fixture.inc

iin iin 0 dc 0 ac 1
xt iin vt vt vmid ibt vdd 0 tia_core

.control
set num_threads=1

* operating point
op
let op_ok = 1
if abs(v(vmid) - 0.46*v(vdd)) > 0.05
  let op_ok = 0
end
if abs(v(vt) - v(vmid)) > 0.02
  let op_ok = 0
end
if op_ok = 0
  echo "operating point not settled"
end
set opv = $&op_ok

* band-pass output against vmid, referred to the photodiode current
* the sweep starts at 20 khz so that its first point is the figure
* the last argument keeps the noise of every generator for the checks below
noise v(vb,vmid) iin dec 10 20k 40k 1
setplot previous
let f0 = frequency[0]
let gain = onoise_spectrum[0]/inoise_spectrum[0]
let in_pa = inoise_spectrum[0]*1e12
if abs(f0 - 20e3) > 1
  let in_pa = 1e6
end
if $opv = 0
  let in_pa = 1e6
end

* thermal noise of the band-pass and bias resistors, referred to the input
* the core's own devices are renumbered on its extraction, so they are not read by name
let silent = 0
* a name that is not found leaves the zeros below, so a renamed resistor counts as silent
foreach r xf.xr1 xf.xr2a xf.xr2b xf.xr2c xf.xr2d xf.xop.xrz xb.xriso xb.xrfb xb.xbuf.xrz xb.xcore.xrs xb.xcore.xrd1 xb.xcore.xrd2 xb.xcore.xrf xb.xcore.xrl
  let body = 0*unitvec(2)
  let head = 0*unitvec(2)
  let body = onoise_r.{$r}.rbody_thermal
  let head = onoise_r.{$r}.rhead_thermal
  let rn = sqrt(body[0]^2 + head[0]^2)/gain*1e12
  echo "thermal noise of $r: $&rn pA/rtHz"
  if body[0] <= 0
    let silent = silent + 1
  end
end
let silent_res = silent
if silent gt 0
  echo "a poly resistor makes no thermal noise, so the figure cannot be trusted"
  let in_pa = 1e6
end
print in_pa silent_res
.endc
.end
