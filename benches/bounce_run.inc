* dark run with $bounce_peak at $bounce_hz on source $bounce_source (node $bounce_node) from $bounce_delay,
* its settled output predicted from the low-pass nodes (bounce_result) and its 16 instants read
* bounce_seen is 0 unless the node carried the bounce that was asked for
reset
alter $bounce_source sin = [ 0 $bounce_peak $bounce_hz $bounce_delay 0 0 ]
tran 20n 300u 0 100n
.include benches/lowpass_average.inc
let swing_seen = 0
meas tran swing_seen pp v($bounce_node) from=100u to=300u
let bounce_ok = abs(swing_seen/(2*$bounce_peak) - 1) lt 0.05
set bounce_seen = $&bounce_ok
set bounce_result = $&predicted
.include benches/sampled_read.inc
set bounce_plot = $sample_plot
set bounce_sampled = $sample_okv
alter $bounce_source sin = [ 0 0 $bounce_hz 0 0 0 ]
