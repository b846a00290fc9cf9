* bias, photodiode and band-pass load around the tia core
.include cells/bias.spice
.include cells/bpf.spice

vdd vdd 0 {vdd}

* bias, spare outputs into followers
xb vdd 0 vmid vmid ibt ibb ibd ibl bias
xod vmid od od ibd vdd 0 opamp
xol vmid ol ol ibl vdd 0 opamp

* photodiode and its wire to the pad
cpd iin 0 20p
cw iin 0 1p

xf vt vb vb vmid ibb vdd 0 bpf

* wiring estimate, 0.1 fF per um of route as in benches/wires.inc
cw_vt vt 0 20f
cw_vmid vmid 0 100f
cw_ibt ibt 0 15f
cw_ibb ibb 0 35f
cw_vmidr xb.vmidr 0 20f
cw_bpf_na xf.na 0 30f
cw_bpf_inn xf.inn 0 30f
