* stand-in tia core: forward gain -L(s) from fb to out, about vmid
* L is the weighted sum of three known responses, in s normalised to 1 MHz:
* single, 1000/((1+s/1k)(1+s/2M)), one crossing near 0.89 MHz
* late, 1000/(1+s/1k) with a 5 MHz resonance of Q 10, three crossings, the worst the last
* early, 100(1+s/400k)^3/((1+s/1k)(1+s/30k)(1+s/100M)^3), three crossings, the worst the first
.param wsingle=1 wlate=0 wearly=0 sign=1 drift=0
vdd vdd 0 dc {vdd}
vmid vmid 0 dc {0.46*vdd + drift}

.subckt tia_core in out fb vmid ib vdd vss
rib ib vss 1meg
rf fb in 1k
ein d 0 in vmid 1
asingle d esingle single
alate d elate late
aearly d eearly early
bout out vmid v = -{sign}*({wsingle}*v(esingle) + {wlate}*v(elate) + {wearly}*v(eearly))
.model single s_xfer(num_coeff=[1000] den_coeff=[500 1000.5 1] denormalized_freq=6.283185307e6)
.model late s_xfer(num_coeff=[1000] den_coeff=[40 20.04 1000.02 1] denormalized_freq=6.283185307e6)
.model early s_xfer(num_coeff=[1562.5 1875 750 100]
+ den_coeff=[0.03333333333 10.00103333 1000.310001 33364.33363 1033.363333 1] denormalized_freq=6.283185307e6)
.ends tia_core
