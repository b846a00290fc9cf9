model block runs
* the model's command bench adds the corner's header, the cell netlist and the
* passive devices of the filter cells ahead of this text
.include cells/bias.spice
.include cells/bpf.spice
.include cells/demod.spice
.include cells/lpf.spice

vdd vdd 0 {vdd}

* front end as in the channel, photodiode and wire on iin
xb1 vdd 0 vmid1 vmid1 ibt1 ibb1 ibd1 ibl1 bias
xtia iin vt vt vmid1 ibt1 vdd 0 tia_core
xbpf vt vb vb vmid1 ibb1 vdd 0 bpf
ipd iin 0 dc 0 ac 1 pwl(0 0 1m -40u 21m 40u)
cpd iin 0 20p
cw_iin iin 0 1p
cw_vt vt 0 20f
cw_vb vb 0 30f

* demodulator with its input at vmid and clk held low, so that the inverter is selected
xdem din dout dinv dinv dclk vmid1 ibd1 vdd 0 demod
vdin din vmid1 dc 0 pwl(0 0 1m -1 21m 1)
vdclk dclkx 0 dc 0
rdclk dclkx dclk 1k

* low-pass driven from vmid through the selector's on resistance
xlpf lin lout lout vmid1 ibl1 vdd 0 lpf
vlin linx vmid1 dc 0
rlin linx lin 1k
clout lout 0 10p

* op-amps in an inverting gain of ten, for their open-loop gain and swing
* each test source carries ac 1 too: the op-amp circuits share nothing with the front end
* the test resistors are ideal: they belong to this bench, not to the channel
xb2 vdd 0 vmid2 vmid2 ibt2 ibb2 ibd2 ibl2 bias
vibt2 vdd ibt2 0
xop vmid2 opn opo ibb2 vdd 0 opamp
vop opi vmid2 dc 0 ac 1 pwl(0 0 1m -0.2 21m 0.2)
ropi opi opn 100k
ropf opo opn 1Meg
cop opo 0 10p
xch vmid2 chn cho vdd 0 ibd2 vdd 0 opamp_chop
vch chi vmid2 dc 0 ac 1
rchi chi chn 100k
rchf cho chn 1Meg
cch cho 0 10p
xlp vmid2 lpn lpo ibl2 vdd 0 opamp_lp
vlp lpi vmid2 dc 0 ac 1
rlpi lpi lpn 100k
rlpf lpo lpn 1Meg
clp lpo 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* offsets at rest
op
let vmid = v(vmid1)
let tia_out = v(vt) - v(vmid1)
let bpf_out = v(vb) - v(vmid1)
let inv_out = v(dinv) - v(vmid1)
let lpf_out = v(lout) - v(vmid1)
let op_vos = v(opn) - v(vmid2)
let chop_vos = v(chn) - v(vmid2)
let lp_vos = v(lpn) - v(vmid2)
wrdata rest.txt vmid tia_out bpf_out inv_out lpf_out op_vos chop_vos lp_vos
PASSIVE_OP

* transfer functions
ac dec 40 10 100Meg
let tia_re = real(v(vt))
let tia_im = imag(v(vt))
let bpf_re = real(v(vb)/v(vt))
let bpf_im = imag(v(vb)/v(vt))
let op_gain = -(v(opo) - v(vmid2))/(v(opn) - v(vmid2))
let chop_gain = -(v(cho) - v(vmid2))/(v(chn) - v(vmid2))
let lp_gain = -(v(lpo) - v(vmid2))/(v(lpn) - v(vmid2))
let op_re = real(op_gain)
let op_im = imag(op_gain)
let chop_re = real(chop_gain)
let chop_im = imag(chop_gain)
let lp_re = real(lp_gain)
let lp_im = imag(lp_gain)
wrdata ac.txt tia_re tia_im bpf_re bpf_im op_re op_im chop_re chop_im lp_re lp_im
PASSIVE_AC

* swing of the fast stages
* a slow ramp on each drive in one transient, because a dc sweep of the
* whole deck re-solves the held demodulator latches at every point
* the low-pass has a deck of its own (model/swing.sp): its slow loop comes out
* of clipping with a transient that a ramp would read as expansion
tran 20u 21m 1m 20u
let tia_v = v(vt) - v(vmid1)
let inv_v = v(dinv) - v(vmid1)
let op_v = v(opo) - v(vmid2)
wrdata swing.txt tia_v inv_v op_v

* noise densities
* the demodulator and low-pass drives get their ac only now, so the ac run above is clean
alter vdin acmag = 1
alter vlin acmag = 1
noise v(vb, vmid1) ipd dec 40 1k 2Meg
setplot previous
let front_onoise = onoise_spectrum
wrdata noise_front.txt front_onoise
noise v(dout, vmid1) vdin dec 20 100 1Meg
setplot previous
let inv_onoise = onoise_spectrum
wrdata noise_inv.txt inv_onoise
noise v(lout, vmid1) vlin dec 20 0.05 20
setplot previous
let lpf_onoise = onoise_spectrum
wrdata noise_lpf.txt lpf_onoise
echo "model blocks done"
.endc
.end
