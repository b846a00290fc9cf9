channel error from ground bounce at the photodiode anode and between the channel and the chip
.include benches/fourel_fixture.inc

.control
set num_threads=1
save v(out) v(vmid) v(vdd) v(xdut.vd) v(xdut.xlpf.inn) v(anode) v(chip)
set sample_from = 100u
set sample_to = 300u

* operating point, dark
alterparam ipk=0
reset
op
let op_ok = abs(v(vmid) - 0.46*v(vdd)) lt 0.05 and abs(v(out) - v(vmid)) lt 0.1
set opv = $&op_ok

* dark, no bounce
tran 20n 300u 0 100n
.include benches/lowpass_average.inc
set dark = $&predicted
.include benches/sampled_read.inc
set dark_plot = $sample_plot
set dark_sampled = $sample_okv

* anode against the channel's vss, 1 mV peak, in phase with the reference and a quarter period later
set bounce_source = vanode
set bounce_node = anode
set bounces = 1
set bounce_peak = 1m
set bounce_hz = 20k
set bounce_delay = 0
.include benches/bounce_run.inc
set a20_0 = $bounce_result
let bounces = $bounces and $bounce_seen
set bounces = $&bounces
set bounce_delay = 12.5u
.include benches/bounce_run.inc
set a20_90 = $bounce_result
let bounces = $bounces and $bounce_seen
set bounces = $&bounces
set bounce_hz = 100k
set bounce_delay = 0
.include benches/bounce_run.inc
set a100_0 = $bounce_result
let bounces = $bounces and $bounce_seen
set bounces = $&bounces
set bounce_delay = 2.5u
.include benches/bounce_run.inc
set a100_90 = $bounce_result
let bounces = $bounces and $bounce_seen
set bounces = $&bounces

* chip ground of the clock source and adc loads against the channel's vss, 20 mV peak at 100 kHz
set bounce_source = vchip
set bounce_node = chip
set bounce_peak = 20m
set bounce_hz = 100k
set bounce_delay = 0
.include benches/bounce_run.inc
set c100_0 = $bounce_result
let bounces = $bounces and $bounce_seen
set bounces = $&bounces
set c100_0_plot = $bounce_plot
set c100_0_sampled = $bounce_sampled
set bounce_delay = 2.5u
.include benches/bounce_run.inc
set c100_90 = $bounce_result
let bounces = $bounces and $bounce_seen
set bounces = $&bounces
set c100_90_plot = $bounce_plot
set c100_90_sampled = $bounce_sampled

* gain from 100 nA peak, no bounce
.include benches/lowpass_gain.inc

let anode_20k_na_per_mv = 1e6
let anode_100k_na_per_mv = 1e6
let anode_100k_mv_for_1na = 0
let chip_100k_na = 1e6
let chip_100k_sampled_na = 1e6
let measured = abs($dark) lt 1e8 and abs($a20_0) lt 1e8 and abs($a20_90) lt 1e8 and abs($a100_0) lt 1e8
let measured = measured and abs($a100_90) lt 1e8 and abs($c100_0) lt 1e8 and abs($c100_90) lt 1e8
if $bounces = 0
  echo "a bounce source did not reach its node"
end
if measured and $lit_ok and $opv and $bounces
  let anode_20k_na_per_mv = sqrt(($a20_0 - $dark)^2 + ($a20_90 - $dark)^2)/$gain
  let anode_100k_na_per_mv = sqrt(($a100_0 - $dark)^2 + ($a100_90 - $dark)^2)/$gain
  let anode_100k_mv_for_1na = 1/anode_100k_na_per_mv
  let chip_100k_na = sqrt(($c100_0 - $dark)^2 + ($c100_90 - $dark)^2)/$gain
  if $dark_sampled and $c100_0_sampled and $c100_90_sampled
    let e0_instant = $c100_0 - $dark + {$c100_0_plot}.sample_shape - {$dark_plot}.sample_shape
    let e90_instant = $c100_90 - $dark + {$c100_90_plot}.sample_shape - {$dark_plot}.sample_shape
    let chip_100k_sampled_na = vecmax(sqrt(e0_instant^2 + e90_instant^2))/$gain
  end
end
if $opv = 0
  echo "operating point not converged to the expected state"
end
let gain_mv_per_na = $gain*1e3
echo "anode_20k_na_per_mv = $&anode_20k_na_per_mv"
echo "anode_100k_na_per_mv = $&anode_100k_na_per_mv"
echo "anode_100k_mv_for_1na = $&anode_100k_mv_for_1na"
echo "chip_100k_na = $&chip_100k_na"
echo "chip_100k_sampled_na = $&chip_100k_sampled_na"
echo "gain_mv_per_na = $&gain_mv_per_na"
.endc
.end
