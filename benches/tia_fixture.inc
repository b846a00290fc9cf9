* bias, photodiode and band-pass load around the tia core
.include cells/bias.spice
.include cells/bpf.spice

vdd vdd 0 {vdd}

* bias, spare outputs into followers
xb vdd 0 vmid vmid ibt ibb ibd ibl bias
xod vmid od od ibd vdd 0 opamp
xol vmid ol ol ibl vdd 0 opamp

* photodiode and wire estimate
cpd iin 0 20p
cw iin 0 1p

xf vt vb vb vmid ibb vdd 0 bpf
