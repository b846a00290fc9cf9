# Chopper clock divider in the demodulator switch driver

The inverter op-amp is chopped at half the reference frequency. A divide-by-two in `demod_sw` toggles on the rising edge of phase a, which comes only after the b gate is off, so the chopper state is constant through every low half of clk and the inverter has the high half to settle. Three faults were met on the way to the present circuit.

## Both latches open together

The first divider clocked master and slave from phase a and its complement. At the falling edge of clk the complement leads phase a by one inverter, so for that moment the master input gate and the slave input gate were both partly on and the new master value ran through into the slave. The chopper clock then followed clk instead of half of it (scratch transient of the channel at tt, 300 us). The master is now clocked from phase b and the slave from phase a, and the dead time of the non-overlap driver keeps the two apart.

## Write-back and idle latches flipped by the simulator

With transmission-gate latches the divider still missed toggles in the standalone scratch deck (divider alone, 2 ms, maximum step 100 ns as in the channel benches). Two causes showed up:

- At ff, 125 C, the master input gate opens while the master feedback gate is still on, and the master wrote its old value back into the slave through that gate (the slave output node was the master's data input).
- At every corner the idle latches flipped within the first step after a clock breakpoint that followed a run of long steps, with no clock edge at the latch. The count of missed toggles changed with the maximum step (7 of 40 at tt with 100 ns, none with 2 ns) and with the integration method, so this is numerical.

The latches are now clocked inverters, so every data input is a gate and nothing can be written back. Their devices are 1 um long, which slows the latch nodes against the step after a breakpoint. Ideal 100 fF on every latch node also cured it, 40 fF did not. With the present cell the standalone deck shows no missed toggle in 160 reference periods at tt, ss_cold, ff_hot and the highest-gain crossing, with maximum steps of 100, 70 and 40 ns, each with trapezoidal and gear integration.

## Balanced operating point with the clock held

The loops bench holds clk low, where the slave latch keeps its state by itself. At ff_hot the operating point settled on the balanced point of that loop (both latch nodes near 0.8 V), with ch and chb both high and every chopper gate half on. At tt, 125 C it settled on the other state. The slave inverter and its feedback are now skewed so that the low state of s1 wins: the operating point of the whole channel then gives s1 low, ch high, at tt, ss_cold, ff_hot, the highest-gain crossing, six other process, supply and temperature combinations and six mismatch samples at tt (scratch runs). A 1 MOhm pull-down on s1 also worked but costs 1.8 uA, and 10 MOhm did not.
