tia transimpedance
.include benches/tia_fixture.inc

* tia core supply sensed alone
vsense vdd vddt 0

iin iin 0 dc 0 ac 1
xt iin vt vt vmid ibt vddt 0 tia_core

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
if i(vsense) < 20e-6
  let op_ok = 0
end
let idd = i(vsense)*1e6
if op_ok = 0
  echo "operating point not settled"
  let idd = 1e6
end
set opv = $&op_ok
set iddv = $&idd

ac dec 50 100 1g
let zt = db(v(vt) - v(vmid))
let aol = v(vt)/(v(vmid) - v(iin))
let adb = db(aol)
let aph = 180/pi*cph(aol)

* failed measures keep these values
let zt20 = -1e6
let ztlf = -1e6
let f3 = 0
let a0 = -1e6
let gbw = 0
let p2 = 0
meas ac zt20 find zt at=20e3
meas ac ztlf find zt at=100
let lim = ztlf - 3
meas ac f3 when zt=lim fall=1
meas ac a0 find adb at=100
meas ac gbw when adb=0 fall=1
* second pole with the miller zero, where the loaded gain lags 135 degrees
meas ac p2 when aph=-135 fall=1

let zt_dbohm = zt20
let rolloff_db = ztlf - zt20
let bw_khz = f3/1e3
let a0_db = a0
let gbw_mhz = gbw/1e6
let p2_mhz = p2/1e6
let idd_ua = $iddv
if $opv = 0
  let zt_dbohm = -1e6
  let rolloff_db = 1e6
  let bw_khz = 0
  let p2_mhz = 0
end
print zt_dbohm rolloff_db bw_khz a0_db gbw_mhz p2_mhz idd_ua
.endc
.end
