channel error from supply ripple locked to the reference
.include benches/fourel_fixture.inc

.control
set num_threads=1
set ripple_hz = 100k
.include benches/ripple_measure.inc
.endc
.end
