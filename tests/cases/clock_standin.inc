* stand-in channel for the clock bench: the light, its mean taken off and high-passed at corner, times the clock
* as +-1, read through the low-pass input, so that the low-pass prediction is the light demodulated by the clock
* as driven; out settles to the same value through a 0.3 ms pole, times lowpass
.param ipk=100n ripple=0 delay=0 gain=1.273e6 corner=1 lowpass=1
vdd vdd 0 dc {vdd}
vmid vmid 0 dc {0.46*vdd}

ipd iin 0 dc {ipk} sin({ipk} {ipk} 20k)
rpd iin 0 1meg
vclk clkx 0 pulse(0 {vdd} 0 10n 10n 24.99u 50u)
rclk clkx clk 1k
rclkload clk 0 1g

blight light 0 v = -v(iin) - {ipk*1meg}
chp light pass {1/(2*3.14159265358979*corner*1k)}
rhp pass 0 1k

* scaled so that a flat light path and the nominal clock give gain times ipk
bproduct product 0 v = {1.5707963267949*gain/1meg}*v(pass)*(2*v(clk)/v(vdd) - 1)
bvd xdut.vd 0 v = v(vmid) - v(product)/2
binn xdut.xlpf.inn 0 v = v(vmid)
rlp product settled 1k
clp settled 0 {0.3m/1k}
bout out 0 v = v(vmid) + {lowpass}*v(settled)
