* switched unity-gain demodulator
.subckt demod in out inv fb clk vmid ib vdd vss
xop vmid inn inv ch chb ib vdd vss opamp_chop

* inverter, 200 kohm pair
xrin in inn vss sky130_fd_pr__res_high_po w=2.85 l=1752
xrf fb inn vss sky130_fd_pr__res_high_po w=2.85 l=1752

* 2 pF across each resistor, since the poly capacitance at inn
* alone puts a pole near 2.5 MHz in the loop
xcin in inn sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcf fb inn sky130_fd_pr__cap_mim_m3_1 w=32 l=32

xsw in inv out clk ch chb vdd vss demod_sw
.ends demod
