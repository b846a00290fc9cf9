tia op-amp noise and output swing
.include benches/tia_fixture.inc

iin iin 0 dc 0

* source at the non-inverting input to refer the op-amp noise
vnin vmid vmidt dc 0 ac 1

xt iin vt vt vmidt ibt vdd 0 tia_core

.control
set num_threads=1

op
print v(vmid) v(vt) v(xt.tail) v(xt.o1) v(xt.d1) v(xt.nb) v(ibt)
print @m.xt.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xt.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
print @m.xt.xm6.msky130_fd_pr__pfet_01v8_lvt[id] @m.xt.xm6.msky130_fd_pr__pfet_01v8_lvt[gm]

* op-amp voltage noise at 20 khz, core devices only
noise v(vb,vmid) vnin dec 10 20k 40k 1
setplot previous
let gain = onoise_spectrum[0]/inoise_spectrum[0]
let sq = 0
foreach d xm1.msky130_fd_pr__nfet_01v8_lvt xm2.msky130_fd_pr__nfet_01v8_lvt xm3.msky130_fd_pr__pfet_01v8_lvt xm4.msky130_fd_pr__pfet_01v8_lvt xmt.msky130_fd_pr__nfet_01v8 xmb1.msky130_fd_pr__pfet_01v8_lvt xmb2.msky130_fd_pr__pfet_01v8_lvt xmb3.msky130_fd_pr__nfet_01v8 xm6.msky130_fd_pr__pfet_01v8_lvt xm7.msky130_fd_pr__nfet_01v8
  let total = onoise.m.xt.{$d}
  let flicker = onoise.m.xt.{$d}.1overf
  let en = total[0]/gain*1e9
  let enf = flicker[0]/gain*1e9
  echo "$d: $&en nV/rtHz, flicker $&enf"
  let sq = sq + total[0]^2
end
let en_nv = sqrt(sq)/gain*1e9
print en_nv

* ambient light, output above vmid where the input error reaches 1 mV
dc iin 0 10u 0.05u
let swing = v(vt) - v(vmid)
let err = abs(v(vmid) - v(iin))*1e3
let sw = 0
meas dc sw find swing when err=1 rise=1
let swing_v = sw
print swing_v
.endc
.end
