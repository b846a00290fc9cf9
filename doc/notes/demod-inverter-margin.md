# Demodulator inverter phase margin

The inverter loop first had 46.6 degrees of margin (45.5 at ff_hot). The body capacitance of the two 200 kOhm poly resistors, about 0.5 pF at the summing node, made a pole near 2.5 MHz. Equal 2 pF MIM capacitors across the input and feedback resistors keep the gain at -1 and raise the margin to between 98 and 104 degrees.
