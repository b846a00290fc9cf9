loop stability of the band-pass, demodulator, low-pass and mid-rail loops
.include benches/bias_open.inc
.include cells/bpf.spice
.include cells/demod.spice
.include cells/lpf.spice

.param cmid=10p

vdd vdd 0 {vdd}

* photodiode and wire estimate
ipd iin 0 dc 100n ac 0
cpd iin 0 20p
cw iin 0 1p

* Static clock for the small-signal runs. Holding clk low puts the inverter on
* the low-pass input, so the demodulator loop sees its heavier load.
vclk clkx 0 dc 0
rclk clkx clk 1k

* bias with its buffer output opened by a second probe, since the isolating
* resistor keeps the fast part of the mid-rail loop inside the cell
xbias vdd 0 vmid vmidfb ibt ibb ibd ibl bout boutfb vmidr bias_open

* channel as in fourel, each out/fb pair opened by a tian probe
xtia iin vt vt vmid ibt vdd 0 tia_core
xbpf vt vb vbfb vmid ibb vdd 0 bpf
xdem vb vd vinv vinvfb clk vmid ibd vdd 0 demod
xlpf vd out outfb vmid ibl vdd 0 lpf

vpbuf bout boutfb dc 0 ac 0
ipbuf 0 bout dc 0 ac 0
vpmid vmid vmidfb dc 0 ac 0
ipmid 0 vmid dc 0 ac 0
vpbpf vb vbfb dc 0 ac 0
ipbpf 0 vb dc 0 ac 0
vpdem vinv vinvfb dc 0 ac 0
ipdem 0 vinv dc 0 ac 0
vplpf out outfb dc 0 ac 0
iplpf 0 out dc 0 ac 0

* wiring estimate, 0.1 fF per um of route as in benches/wires.inc
cw_vt vt 0 20f
cw_vb vb 0 30f
cw_vinv vinv 0 10f
cw_vd vd 0 20f
cw_out out 0 20f
cw_clk clk 0 40f
cw_vmid vmid 0 100f
cw_ibt ibt 0 15f
cw_ibb ibb 0 35f
cw_ibd ibd 0 55f
cw_ibl ibl 0 75f
cw_vmidr vmidr 0 20f
cw_bpf_na xbpf.na 0 30f
cw_bpf_inn xbpf.inn 0 30f
cw_dem_inn xdem.inn 0 10f
cw_lpf_na xlpf.na 0 40f
cw_lpf_inn xlpf.inn 0 30f

* adc sampling load on the output, adc and decoupling on vmid
cout out 0 10p
cl vmid 0 {cmid}

.save v(vdd) v(vt) v(vd) v(vb) v(vinv) v(out) v(vmid) v(bout) i(vpbpf) i(vpdem) i(vplpf) i(vpmid) i(vpbuf)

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
set injected = $curplot
alter vpbpf acmag=0
alter ipbpf acmag=1
ac dec 40 10 1g
alter ipbpf acmag=0
let t = 1/(1/(2*({$injected}.i1*v(vb) - {$injected}.v1*i(vpbpf)) + {$injected}.v1 + i(vpbpf)) - 1)
.include benches/margin.inc
let bpf_pm_deg = pm
if $opfail
  let bpf_pm_deg = -1e3
end
print bpf_pm_deg

* inverter
alter vpdem acmag=1
ac dec 40 10 1g
let v1 = v(vinv)
let i1 = i(vpdem)
set injected = $curplot
alter vpdem acmag=0
alter ipdem acmag=1
ac dec 40 10 1g
alter ipdem acmag=0
let t = 1/(1/(2*({$injected}.i1*v(vinv) - {$injected}.v1*i(vpdem)) + {$injected}.v1 + i(vpdem)) - 1)
.include benches/margin.inc
let demod_pm_deg = pm
if $opfail
  let demod_pm_deg = -1e3
end
print demod_pm_deg

* low-pass
alter vplpf acmag=1
ac dec 40 10 1g
let v1 = v(out)
let i1 = i(vplpf)
set injected = $curplot
alter vplpf acmag=0
alter iplpf acmag=1
ac dec 40 10 1g
alter iplpf acmag=0
let t = 1/(1/(2*({$injected}.i1*v(out) - {$injected}.v1*i(vplpf)) + {$injected}.v1 + i(vplpf)) - 1)
.include benches/margin.inc
let lpf_pm_deg = pm
if $opfail
  let lpf_pm_deg = -1e3
end
print lpf_pm_deg

* mid-rail buffer over its load range
* The whole loop is read at the op-amp output and the slow path at the vmid pin.
* The figure is the worst of both over every load.
set worst = 1e3
foreach load 10p 22p 47p 100p 220p 470p 1n
  alterparam cmid = $load
  reset
  op
  let loadok = abs(v(vmid) - 0.46*v(vdd)) lt 0.05 and abs(v(bout) - v(vmid)) lt 0.01
  set loadfail = 1
  if loadok
    set loadfail = 0
  end

  alter vpbuf acmag=1
  ac dec 40 10 1g
  let v1 = v(bout)
  let i1 = i(vpbuf)
  set injected = $curplot
  alter vpbuf acmag=0
  alter ipbuf acmag=1
  ac dec 40 10 1g
  alter ipbuf acmag=0
  let t = 1/(1/(2*({$injected}.i1*v(bout) - {$injected}.v1*i(vpbuf)) + {$injected}.v1 + i(vpbuf)) - 1)
.include benches/margin.inc
  if $loadfail
    let pm = -1e3
  end
  set outpm = $&pm
  set outfc = $&fc

  alter vpmid acmag=1
  ac dec 40 10 1g
  let v1 = v(vmid)
  let i1 = i(vpmid)
  set injected = $curplot
  alter vpmid acmag=0
  alter ipmid acmag=1
  ac dec 40 10 1g
  alter ipmid acmag=0
  let t = 1/(1/(2*({$injected}.i1*v(vmid) - {$injected}.v1*i(vpmid)) + {$injected}.v1 + i(vpmid)) - 1)
.include benches/margin.inc
  if $loadfail
    let pm = -1e3
  end
  set pinpm = $&pm
  set pinfc = $&fc

  echo "vmid_pm_out_$load = $outpm"
  echo "vmid_fc_out_$load = $outfc"
  echo "vmid_pm_pin_$load = $pinpm"
  echo "vmid_fc_pin_$load = $pinfc"
  let lower = $outpm
  if $pinpm lt $outpm
    let lower = $pinpm
  end
  if lower lt $worst
    set worst = $&lower
  end
end
let vmid_pm_deg = $worst
if $opfail
  let vmid_pm_deg = -1e3
end
print vmid_pm_deg

.endc
.end
