* output above vmid predicted by the low-pass, for light and clock at $freq, clock duty $duty % and edges $edge
* The light is the fixture's 100 nA sine. The clock's rising edge crosses mid-supply where the light rises
* through its mean, and the means are taken over two whole chopper periods after the first, as in
* benches/lowpass_average.inc at 20 kHz.
let period = 1/$freq
let rise = $edge
let delay = period - rise/2
let width = $duty/100*period - rise
let start = 2*period
let stop = 6*period
set period = $&period
set rise = $&rise
set delay = $&delay
set width = $&width
set start = $&start
set stop = $&stop
reset
alter @vclk[pulse] = [ 0 $supplyv $delay $rise $rise $width $period ]
alter @ipd[sin] = [ 100n 100n $freq 0 0 0 ]
tran 20n $stop 0 100n
let lowpass_in = v(xdut.vd) - v(vmid)
let lowpass_sum = v(xdut.xlpf.inn) - v(vmid)
let mean_in = 1e9
let mean_sum = 1e9
meas tran mean_in avg lowpass_in from=$start to=$stop
meas tran mean_sum avg lowpass_sum from=$start to=$stop
let point = -2*mean_in + 3*mean_sum
if abs(mean_in) gt 1e8 or abs(mean_sum) gt 1e8
  let point = 1e9
end
