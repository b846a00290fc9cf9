tia core transimpedance, core alone
vdd vdd 0 {vdd}
vsense vdd vddt 0

* mid-rail reference and the sink current that the bias core supplies
vmid vmid 0 {0.46*vdd}
iib ib 0 dc 9.3u

* photodiode and wire estimate
iin iin 0 dc 0 ac 1
cpd iin 0 20p
cw iin 0 1p

xt iin vt vt vmid ib vddt 0 tia_core

* band-pass input as the load, its summing node held at vmid
xr1 vt na 0 sky130_fd_pr__res_high_po w=2.85 l=875
xca1 na vmid sky130_fd_pr__cap_mim_m3_1 w=115 l=115
xca2 na vmid sky130_fd_pr__cap_mim_m3_1 w=115 l=115
xca3 na vmid sky130_fd_pr__cap_mim_m3_1 w=115 l=115
xca4 na vmid sky130_fd_pr__cap_mim_m3_1 w=115 l=115

.control
set num_threads=1

* operating point
op
let op_ok = 1
if abs(v(vt) - v(vmid)) > 0.02
  let op_ok = 0
end
if v(ib) > v(vdd) - 0.2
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

ac dec 50 100 100meg
let zt = db(v(vt))
let aol = v(vt)/(v(vmid) - v(iin))
let adb = db(aol)

* failed measures keep these values
let zt20 = -1e6
let ztlf = -1e6
let f3 = 0
let a0 = -1e6
meas ac zt20 find zt at=20e3
meas ac ztlf find zt at=100
let lim = ztlf - 3
meas ac f3 when zt=lim fall=1
meas ac a0 find adb at=100

* a dead or saturated amplifier has no open-loop gain to speak of
if a0 < 40
  let op_ok = 0
  set opv = 0
end

let zt_dbohm = zt20
let bw_khz = f3/1e3
let a0_db = a0
let idd_ua = $iddv
if $opv = 0
  let zt_dbohm = -1e6
  let bw_khz = 0
end
print zt_dbohm bw_khz a0_db idd_ua
.endc
.end
