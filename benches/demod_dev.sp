demodulator and low-pass function
.include cells/bias.spice
.include cells/demod.spice
.include cells/lpf.spice

vdd vdd 0 {vdd}

* small signal, clock high during the positive half
* The switch passes in while clk is high, so the demodulated average is
* +(2/pi)*0.3 V here and the low-pass output sits below vmid.
xbias1 vdd 0 vmid1 vmid1 ibt1 ibb1 ibd1 ibl1 bias
vin1 in1 vmid1 dc 0 sin(0 0.3 20k)
vclk1 clkx1 0 pulse(0 {vdd} 0 10n 10n 24.99u 50u)
rclk1 clkx1 clk1 1k
xdem1 in1 vd1 inv1 inv1 clk1 vmid1 ibd1 vdd 0 demod
xlpf1 vd1 out1 out1 vmid1 ibl1 vdd 0 lpf
cout1 out1 0 10p
cmid1 vmid1 0 10p

* full scale, clock high during the negative half, output near vmid + 0.69 V
xbias2 vdd 0 vmid2 vmid2 ibt2 ibb2 ibd2 ibl2 bias
vin2 in2 vmid2 dc 0 sin(0 0.542 20k)
vclk2 clkx2 0 pulse(0 {vdd} 25u 10n 10n 24.99u 50u)
rclk2 clkx2 clk2 1k
xdem2 in2 vd2 inv2 inv2 clk2 vmid2 ibd2 vdd 0 demod
xlpf2 vd2 out2 out2 vmid2 ibl2 vdd 0 lpf
cout2 out2 0 10p
cmid2 vmid2 0 10p

* dc transfer of the low-pass alone
xbias3 vdd 0 vmid3 vmid3 ibt3 ibb3 ibd3 ibl3 bias
vin3 in3 vmid3 dc 0 ac 1
xlpf3 in3 out3 out3 vmid3 ibl3 vdd 0 lpf
cout3 out3 0 10p

* sinks for the unused bias outputs
vsink vsink 0 {vdd/2}
rt1 vsink ibt1 1
rb1 vsink ibb1 1
rt2 vsink ibt2 1
rb2 vsink ibb2 1
rt3 vsink ibt3 1
rb3 vsink ibb3 1
rd3 vsink ibd3 1

.save v(vmid1) v(vd1) v(out1) v(vmid2) v(vd2) v(out2) v(inv1) v(inv2) v(vmid3) v(out3) v(in3)

.control
set num_threads=1
tran 20n 4m 0 100n
let d1 = v(vd1) - v(vmid1)
let o1 = v(out1) - v(vmid1)
let d2 = v(vd2) - v(vmid2)
let o2 = v(out2) - v(vmid2)
meas tran demod_avg avg d1 from=3m to=4m
meas tran lpf_out avg o1 from=3m to=4m
meas tran demod_fs_avg avg d2 from=3m to=4m
meas tran lpf_fs_out avg o2 from=3m to=4m
meas tran out_fs avg v(out2) from=3m to=4m
meas tran inv_fs_max max v(inv2) from=3m to=4m
meas tran inv_fs_min min v(inv2) from=3m to=4m
let demod_ratio = demod_avg/(2/pi*0.3)
let lpf_gain = lpf_out/demod_avg
let demod_fs_ratio = demod_fs_avg/(2/pi*0.542)
let lpf_fs_gain = lpf_fs_out/demod_fs_avg
print demod_ratio lpf_gain demod_fs_ratio lpf_fs_gain

* incremental gain where the output is 0.69 V above vmid
dc vin3 -0.4 0.1 0.005
let o3 = v(out3) - v(vmid3)
let g3 = deriv(o3)
meas dc lpf_gain_top find g3 when o3=0.69

* low-pass response
ac dec 100 1 100k
let h = v(out3)/v(in3)
let hm = mag(h)
let hp = 180/pi*cph(h)
meas ac lpf_dc find hm at=1
meas ac lpf_f0 when hp=90
meas ac lpf_h0 find hm when hp=90
let lpf_q = lpf_h0/lpf_dc
print lpf_q

* low-pass noise referred to its input, an estimate from .noise
* the sweep starts at 1 Hz so that points 0 and 10 are 1 Hz and 10 Hz
* the .save list above would leave the noise analysis with nothing to keep
save all
noise v(out3, vmid3) vin3 dec 10 1 10 1
setplot previous
let lpf_en_1hz_nv = inoise_spectrum[0]*1e9
let lpf_en_10hz_nv = inoise_spectrum[10]*1e9
if abs(frequency[0] - 1) > 1e-3 or abs(frequency[10] - 10) > 1e-2
  let lpf_en_1hz_nv = 1e6
  let lpf_en_10hz_nv = 1e6
end
print lpf_en_1hz_nv lpf_en_10hz_nv
.endc
.end
