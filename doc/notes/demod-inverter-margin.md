# Demodulator inverter phase margin

The inverter loop first had 46.6 degrees of margin (45.5 at ff_hot). The body capacitance of the two 200 kOhm poly resistors, about 0.5 pF at the summing node, made a pole near 2.5 MHz. Equal 2 pF MIM capacitors across the input and feedback resistors keep the gain at -1 and raise the margin to between 98 and 104 degrees.

The two resistors are now drawn 0.69 um wide, with about a twentieth of the body capacitance, and the capacitors across them are 0.5 pF each. Without them the margin fell to 60.5 degrees at ss_cold, since the op-amp's input capacitance at the summing node still makes a pole. With 0.5 pF, `loops` reads 99.6, 79.4 and 107.1 degrees at tt, ss_cold and ff_hot (extracted TIA core, other blocks schematic), and 1 pF each gave 79.4 and 105.4 degrees at ss_cold and ff_hot.
