# Start-up figure read from a ringing branch current

The start-up bench first read the bias current as the branch current of a 0 V source in series with the ibt sink. With trapezoidal integration that current rang by about 4 % long after the core had settled, while every node voltage was steady to a microvolt, and ff_hot read as a bias that never settles. The sink now returns to the supply through a 1 kOhm sense resistor and the current is taken from the voltage across it.

The first bench also started every run from zero volts on all nodes, where the pmos gate line sits at 0 V while the supply rises and the core starts by itself. With the start-up device disconnected it still started at every corner. A third run now starts with the supply on and the core held in its zero-current state (pmos gate line at vdd, nmos gate line at 0 V). With the start-up device in place the core settles within 4.1 us; without it the run prints a failing figure at tt and ss_cold.
