loop stability of the band-pass, demodulator, low-pass and mid-rail loops
.include cells/bias.spice
.include cells/bpf.spice
.include cells/demod.spice
.include cells/lpf.spice

vdd vdd 0 {vdd}

* photodiode
ipd iin 0 dc 100n ac 0
cpd iin 0 20p

* Static clock for the small-signal runs. Holding clk low puts the inverter on
* the low-pass input, so the demodulator loop sees its heavier load.
vclk clkx 0 dc 0
rclk clkx clk 1k

* channel as in fourel, each out/fb pair opened by a tian probe
xbias vdd 0 vmid vmidfb ibt ibb ibd ibl bias
xtia iin vt vt vmid ibt vdd 0 tia_core
xbpf vt vb vbfb vmid ibb vdd 0 bpf
xdem vb vd vinv vinvfb clk vmid ibd vdd 0 demod
xlpf vd out outfb vmid ibl vdd 0 lpf

vpmid vmid vmidfb dc 0 ac 0
ipmid 0 vmid dc 0 ac 0
vpbpf vb vbfb dc 0 ac 0
ipbpf 0 vb dc 0 ac 0
vpdem vinv vinvfb dc 0 ac 0
ipdem 0 vinv dc 0 ac 0
vplpf out outfb dc 0 ac 0
iplpf 0 out dc 0 ac 0

* adc sampling load
cout out 0 10p
cmid vmid 0 10p

.save v(vdd) v(vt) v(vd) v(vb) v(vinv) v(out) v(vmid) i(vpbpf) i(vpdem) i(vplpf) i(vpmid)

.control
set num_threads=1
op
let supply = v(vdd)
let opok = abs(v(vmid) - 0.46*supply) lt 0.05 and abs(v(vb) - v(vmid)) lt 0.05 and abs(v(vinv) - v(vmid)) lt 0.05 and abs(v(out) - v(vmid)) lt 0.05
print v(vmid) v(vt) v(vb) v(vinv) v(vd) v(out)
set opfail = 1
if opok
  set opfail = 0
end

* band-pass
alter vpbpf acmag=1
ac dec 40 10 1g
let v1 = v(vb)
let i1 = i(vpbpf)
alter vpbpf acmag=0
alter ipbpf acmag=1
ac dec 40 10 1g
alter ipbpf acmag=0
let t = 1/(1/(2*(ac1.i1*v(vb) - ac1.v1*i(vpbpf)) + ac1.v1 + i(vpbpf)) - 1)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph = tph - 360*floor(tph[0]/360 + 0.5)
let bpf_fc = -1
let bpf_ph = -1e3
meas ac bpf_fc when tdb=0 cross=last
meas ac bpf_ph find tph when tdb=0 cross=last
let bpf_pm_deg = 180 + bpf_ph
if bpf_fc lt 0 or $opfail
  let bpf_pm_deg = -1e3
end
print bpf_pm_deg

* inverter
alter vpdem acmag=1
ac dec 40 10 1g
let v1 = v(vinv)
let i1 = i(vpdem)
alter vpdem acmag=0
alter ipdem acmag=1
ac dec 40 10 1g
alter ipdem acmag=0
let t = 1/(1/(2*(ac3.i1*v(vinv) - ac3.v1*i(vpdem)) + ac3.v1 + i(vpdem)) - 1)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph = tph - 360*floor(tph[0]/360 + 0.5)
let demod_fc = -1
let demod_ph = -1e3
meas ac demod_fc when tdb=0 cross=last
meas ac demod_ph find tph when tdb=0 cross=last
let demod_pm_deg = 180 + demod_ph
if demod_fc lt 0 or $opfail
  let demod_pm_deg = -1e3
end
print demod_pm_deg

* low-pass
alter vplpf acmag=1
ac dec 40 10 1g
let v1 = v(out)
let i1 = i(vplpf)
alter vplpf acmag=0
alter iplpf acmag=1
ac dec 40 10 1g
alter iplpf acmag=0
let t = 1/(1/(2*(ac5.i1*v(out) - ac5.v1*i(vplpf)) + ac5.v1 + i(vplpf)) - 1)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph = tph - 360*floor(tph[0]/360 + 0.5)
let lpf_fc = -1
let lpf_ph = -1e3
meas ac lpf_fc when tdb=0 cross=last
meas ac lpf_ph find tph when tdb=0 cross=last
let lpf_pm_deg = 180 + lpf_ph
if lpf_fc lt 0 or $opfail
  let lpf_pm_deg = -1e3
end
print lpf_pm_deg

* mid-rail follower
alter vpmid acmag=1
ac dec 40 10 1g
let v1 = v(vmid)
let i1 = i(vpmid)
alter vpmid acmag=0
alter ipmid acmag=1
ac dec 40 10 1g
alter ipmid acmag=0
let t = 1/(1/(2*(ac7.i1*v(vmid) - ac7.v1*i(vpmid)) + ac7.v1 + i(vpmid)) - 1)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph = tph - 360*floor(tph[0]/360 + 0.5)
let vmid_fc = -1
let vmid_ph = -1e3
meas ac vmid_fc when tdb=0 cross=last
meas ac vmid_ph find tph when tdb=0 cross=last
let vmid_pm_deg = 180 + vmid_ph
if vmid_fc lt 0 or $opfail
  let vmid_pm_deg = -1e3
end
print vmid_pm_deg

.endc
.end
