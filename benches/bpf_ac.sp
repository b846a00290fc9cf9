band-pass response
.include cells/bias.spice
.include cells/bpf.spice
vdd vdd 0 {vdd}
xb vdd 0 vmid vmid ibt ibb ibd ibl bias
vin in vmid dc 0 ac 1
xf in out out vmid ibb vdd 0 bpf
cl out 0 5p
vt ibtx 0 {vdd/2}
vd ibdx 0 {vdd/2}
vl iblx 0 {vdd/2}
rt ibtx ibt 1
rd ibdx ibd 1
rl iblx ibl 1
.control
set num_threads=1
op
print v(out) v(vmid)
ac dec 50 100 10meg
let g = mag(v(out))
let ph = 180/pi*cph(v(out))
meas ac gpk max g
meas ac g20 find g at=20e3
meas ac ph20 find ph at=20e3
meas ac g100 find g at=100e3
meas ac g2 find g at=2e3
let gi = g*cos(ph*pi/180)
meas ac inphase20 find gi at=20e3
.endc
.end
