channel at 100 nA and 500 nA peak against its dark output
.include benches/fourel_fixture.inc

.control
set num_threads=1
save v(out) v(vmid) v(vdd)

* operating point, dark
alterparam ipk=0
reset
op
let op_ok = abs(v(vmid) - 0.46*v(vdd)) lt 0.05 and abs(v(out) - v(vmid)) lt 0.1
set opv = $&op_ok

* dark, 100 nA and 500 nA peak, each settled for 3 ms and averaged over twenty reference periods
set full_sampled = 0
foreach current 0 100n 500n
  alterparam ipk = $current
  reset
  tran 20n 4m 0 100n
  let vdiff = v(out) - v(vmid)
  let vout = 1e9
  meas tran vout avg vdiff from=3m to=4m
  if $current = 0
    set v0 = $&vout
  end
  if $current = 100n
    set v100 = $&vout
  end
  if $current = 500n
    set v500 = $&vout
    set sample_from = 3m
    set sample_to = 4m
    .include benches/sampled_read.inc
    set full_plot = $sample_plot
    set full_sampled = $sample_okv
  end
end

let gain = ($v100 - $v0)/100
.include benches/gain_check.inc
let linearity_pct = 1e3
let measured = abs($v0) lt 1e8 and abs($v100) lt 1e8 and abs($v500) lt 1e8
if measured and gain_ok and $opv
  let linearity_pct = (($v500 - $v0)/(5*($v100 - $v0)) - 1)*100
end

* ripple left on the output at 500 nA as an adc reads it once a period, worst of the 16 instants
let sampled_fullscale_na = 1e3
if measured and gain_ok and $opv and $full_sampled
  let sampled_fullscale_na = vecmax(abs({$full_plot}.sample_shape))/gain
end
if $opv = 0
  echo "operating point not converged to the expected state"
end
let dark_mv = $v0*1e3
let out100_mv = $v100*1e3
let out500_mv = $v500*1e3
let gain_mv_per_na = gain*1e3
echo "linearity_pct = $&linearity_pct"
echo "dark_mv = $&dark_mv"
echo "out100_mv = $&out100_mv"
echo "out500_mv = $&out500_mv"
echo "gain_mv_per_na = $&gain_mv_per_na"
echo "sampled_fullscale_na = $&sampled_fullscale_na"
.endc
.end
