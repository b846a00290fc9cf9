bias operating point
.include cells/bias.spice
vdd vdd 0 {vdd}
xb vdd 0 vmid vmid ibt ibb ibd ibl bias
vt ibtx 0 {vdd/2}
vb ibbx 0 {vdd/2}
vd ibdx 0 {vdd/2}
vl iblx 0 {vdd/2}
rt ibtx ibt 1
rb ibbx ibb 1
rd ibdx ibd 1
rl iblx ibl 1
cl vmid 0 10p
.control
set num_threads=1
op
print v(vmid) v(xb.vmidr) v(xb.xcore.vbn) v(xb.xcore.vbp) v(xb.xcore.st) v(xb.xcore.ns)
print i(vt) i(vb) i(vd) i(vl) i(vdd)
.endc
.end
