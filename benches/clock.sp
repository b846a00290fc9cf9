channel output for 100 nA against its nominal clock, with the clock's duty, edges and frequency moved
.include benches/fourel_fixture.inc

.control
set num_threads=1
save v(out) v(vmid) v(vdd) v(xdut.vd) v(xdut.xlpf.inn)

* operating point
op
let op_ok = abs(v(vmid) - 0.46*v(vdd)) lt 0.05 and abs(v(out) - v(vmid)) lt 0.1
set opv = $&op_ok
let supply = v(vdd)
set supplyv = $&supply

* nominal clock, settled output held against the low-pass prediction and the gain window
* The dark output is not run: the window only has to screen a dead or inverted channel.
set dark = 0
.include benches/lowpass_gain.inc
let valid = $lit_ok and $opv
set valid = $&valid
if $opv = 0
  echo "operating point not converged to the expected state"
end

* nominal point through the same sources and window as the others
set duty = 50
set edge = 10e-9
set freq = 20e3
.include benches/clock_point.inc
set nominal = $&point
let nominal_mv = $nominal*1e3
echo "nominal_mv = $&nominal_mv"

* duty cycle, rising edge held on the light and the falling edge moved
foreach duty 40 45 48 49 51 52 55 60
  set edge = 10e-9
  set freq = 20e3
  .include benches/clock_point.inc
  .include benches/clock_error.inc
  echo "duty{$duty}_pct = $&error"
end

* edge time, each edge centred where the nominal edge crosses mid-supply
foreach edge 100e-9 1e-6
  set duty = 50
  set freq = 20e3
  .include benches/clock_point.inc
  .include benches/clock_error.inc
  let nanoseconds = $edge*1e9
  set nanoseconds = $&nanoseconds
  echo "edge{$nanoseconds}ns_pct = $&error"
end

* light and clock together off 20 kHz
foreach freq 18000 19000 19500 19800 20200 20500 21000 22000
  set duty = 50
  set edge = 10e-9
  .include benches/clock_point.inc
  .include benches/clock_error.inc
  echo "freq{$freq}hz_pct = $&error"
end
echo "lowpass_error_pct = $lowpass_pct"
.endc
.end
