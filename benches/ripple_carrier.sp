channel error from supply ripple at the carrier frequency
.include benches/fourel_fixture.inc

.control
set num_threads=1
set ripple_hz = 20k
.include benches/ripple_measure.inc
.endc
.end
