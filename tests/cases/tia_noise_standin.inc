* stand-in front end for the noise bench: a one-pole op-amp with rf and cf around it and rn in series with its
* reference input, the band-pass as a gain of -10, and the band-pass and bias resistors that the bench names
* as pieces in one series string whose open-circuit noise, times lift, is added to the band-pass output
* drift is an input offset that moves the output off vmid
.param rf=100k cf=4p a0=1e4 pole=100 rn=24k rpiece=10k lift=10 drift=0
vdd vdd 0 {vdd}
cpd iin 0 20p
cw iin 0 1p

.subckt tia_core inn out fb vmid ib vdd vss
vdrift shifted vmid dc {drift}
rnoise shifted noisy {rn}
eop oi vss noisy inn {a0}
rop oi op 1k
cop op vss {1/(2*3.14159265*1k*pole)}
eout out vss op vss 1
rf fb inn {rf}
cf fb inn {cf}
.ends tia_core

* a poly resistor as the kit draws it, head and body in series
.subckt piece a b
rhead a m {rpiece/2}
rbody m b {rpiece/2}
.ends piece

.subckt buffer a b
xrz a b piece
.ends buffer

.subckt core a b
xrs a c1 piece
xrd1 c1 c2 piece
xrd2 c2 c3 piece
xrf c3 c4 piece
xrl c4 b piece
.ends core

.subckt bias vmid vdd top
vmid vmid 0 dc {0.46*vdd}
xriso top n1 piece
xrfb n1 n2 piece
xbuf n2 n3 buffer
xcore n3 0 core
.ends bias

.subckt bpf in out vmid top end
eg out lifted in vmid -10
el lifted vmid top 0 {lift}
xr1 top n1 piece
xr2a n1 n2 piece
xr2b n2 n3 piece
xr2c n3 n4 piece
xr2d n4 n5 piece
xop n5 end buffer
.ends bpf

xb vmid vdd string bias
xf vt vb vmid top string bpf
