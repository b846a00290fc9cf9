* channel under test with its photodiode, reference clock and adc loads
.include cells/bias.spice
.include cells/bpf.spice
.include cells/demod.spice
.include cells/lpf.spice
.include cells/fourel.spice

.param ipk=100n ripple=0 delay=0
vdd vdd 0 dc {vdd} sin({vdd} {ripple} 100k {delay} 0 0)
xdut iin clk out vmid vdd 0 fourel

* photodiode on its substrate taps (anode) and its wire to the pad
* The anode and the chip ground of the clock source and adc loads are the channel's vss
* unless the ground bench moves them.
vanode anode 0 dc 0 sin(0 0 20k 0 0 0)
ipd iin anode dc {ipk} sin({ipk} {ipk} 20k)
cpd iin anode 20p
cwire iin 0 1p
.include benches/wires.inc

* reference clock, high while the photocurrent is above its mean
vchip chip 0 dc 0 sin(0 0 100k 0 0 0)
vclk clkx chip pulse(0 {vdd} 0 10n 10n 24.99u 50u)
rclk clkx clk 1k

* adc sampling capacitors
cout out chip 10p
cmid vmid chip 10p
