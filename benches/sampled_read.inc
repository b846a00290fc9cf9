* out against vmid at 16 instants across the reference period, each averaged over the
* whole periods from $sample_from to $sample_to, less the window's mean (sample_shape, V)
* The window's linear drift comes out first, so that a low-pass still settling does not
* read as a difference between instants.
let sample_vdiff = v(out) - v(vmid)
let sample_start = $sample_from
let sample_end = $sample_to
let sample_mid = (sample_start + sample_end)/2
set sample_midv = $&sample_mid
let sample_periods = floor((sample_end - sample_start)/50u + 0.5)
let sample_first = 1e9
let sample_second = 1e9
meas tran sample_first avg sample_vdiff from=$sample_from to=$sample_midv
meas tran sample_second avg sample_vdiff from=$sample_midv to=$sample_to
let sample_ok = abs(sample_first) lt 1e8 and abs(sample_second) lt 1e8 and sample_periods ge 1
let sample_slope = (sample_second - sample_first)/(sample_mid - sample_start)
let sample_mean = (sample_first + sample_second)/2
let sample_shape = vector(16)*0 + 1e9
let instant = 0
while instant lt 16
  let instant_sum = 0
  let period = 0
  while period lt sample_periods
    let at_time = sample_start + (period + instant/16)*50u
    set at_timev = $&at_time
    let reading = 1e9
    meas tran reading find sample_vdiff at=$at_timev
    let sample_ok = sample_ok and abs(reading) lt 1e8
    let instant_sum = instant_sum + reading - sample_slope*(at_time - sample_mid)
    let period = period + 1
  end
  let sample_shape[instant] = instant_sum/sample_periods - sample_mean
  let instant = instant + 1
end
set sample_plot = $curplot
set sample_okv = $&sample_ok
