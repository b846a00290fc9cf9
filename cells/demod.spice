* switched unity-gain demodulator
.subckt demod in out inv fb clk vmid ib vdd vss
xop vmid inn inv ch chb ib vdd vss opamp_chop

* inverter, 200 kohm pair
xrin in inn vss sky130_fd_pr__res_high_po w=0.69 l=422.9
xrf fb inn vss sky130_fd_pr__res_high_po w=0.69 l=422.9

* 0.5 pF across each resistor for phase lead against the input capacitance at inn
xcin in inn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcf fb inn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

xsw in inv out clk ch chb vdd vss demod_sw
.ends demod
