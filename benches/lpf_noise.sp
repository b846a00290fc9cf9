low-pass noise in 0.1 to 10 hz referred to the channel input
.include cells/bias.spice
.include cells/lpf.spice

vdd vdd 0 {vdd}
xbias vdd 0 vmid vmid ibt ibb ibd ibl bias
cmid vmid 0 10p

vin in vmid dc 0 ac 1
xlpf in out out vmid ibl vdd 0 lpf
cout out 0 10p

* wiring estimate as in benches/wires.inc
cw_ibl ibl 0 75f
cw_lpf_na xlpf.na 0 40f
cw_lpf_inn xlpf.inn 0 30f

* sinks for the unused bias outputs
vsink vsink 0 {vdd/2}
rt vsink ibt 1
rb vsink ibb 1
rd vsink ibd 1

.control
set num_threads=1

* operating point
op
let opok = abs(v(out) - v(vmid)) lt 0.05 and abs(v(vmid) - 0.46*v(vdd)) lt 0.05
set opv = $&opok

* dc gain, nominal -2
ac dec 10 1 10
let gain = real(v(out) - v(vmid))
let gain_dc = gain[0]
let gainok = gain_dc gt -4 and gain_dc lt -1
set gainv = $&gainok
set gaindc = $&gain_dc

* noise of the whole low-pass referred to its input, an estimate from .noise
* the channel reaches the low-pass input with half of 1.273 mV/nA, which refers it to the photodiode
noise v(out, vmid) vin dec 20 0.1 10
let valid = $opv and $gainv
let lpf_noise_pa = 1e6
if valid eq 1
  let lpf_noise_pa = inoise_total/636.6e3*1e12
end
echo "gain_dc = $gaindc"
print lpf_noise_pa
.endc
.end
