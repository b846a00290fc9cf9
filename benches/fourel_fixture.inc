* channel under test with its photodiode, reference clock and adc loads
.include cells/bias.spice
.include cells/bpf.spice
.include cells/demod.spice
.include cells/lpf.spice
.include cells/fourel.spice

.param ipk=100n ripple=0 delay=0
vdd vdd 0 dc {vdd} sin({vdd} {ripple} 100k {delay} 0 0)
xdut iin clk out vmid vdd 0 fourel

* photodiode and its wire to the pad
ipd iin 0 dc {ipk} sin({ipk} {ipk} 20k)
cpd iin 0 20p
cwire iin 0 1p
.include benches/wires.inc

* reference clock, high while the photocurrent is above its mean
vclk clkx 0 pulse(0 {vdd} 0 10n 10n 24.99u 50u)
rclk clkx clk 1k

* adc sampling capacitors
cout out 0 10p
cmid vmid 0 10p
