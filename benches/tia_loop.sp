tia loop gain and phase margin
.include benches/tia_fixture.inc

iin iin 0 dc 0
xt iin vt fb vmid ibt vdd 0 tia_core

* tian probe, op-amp output on the vt side
vprobe vt fb dc 0 ac 1
iprobe 0 vt dc 0 ac 0

.control
set num_threads=1

* operating point
op
let op_ok = 1
if abs(v(vmid) - 0.46*v(vdd)) gt 0.05
  let op_ok = 0
end
if abs(v(vt) - v(vmid)) gt 0.02
  let op_ok = 0
end
if op_ok = 0
  echo "operating point not settled"
end
set opv = $&op_ok

* voltage injection
ac dec 50 100 1g
let v1 = v(vt)
let i1 = i(vprobe)
set injected = $curplot

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 100 1g
let t = 1/(1/(2*({$injected}.i1*v(vt) - {$injected}.v1*i(vprobe)) + {$injected}.v1 + i(vprobe)) - 1)
.include benches/margin.inc

* loop gain at the carrier
let lg20 = -1e6
meas ac lg20 find tdb at=20e3

let pm_deg = pm
let lg20_db = lg20
let fc_mhz = fc/1e6
if $opv = 0
  let pm_deg = -1e3
  let fc_mhz = 0
  let lg20_db = -1e6
end
print pm_deg fc_mhz lg20_db
.endc
.end
