* inverting multiple-feedback low-pass, gain -2, 500 Hz, q 0.71
.subckt lpf in out fb vmid ib vdd vss
xop vmid inn out ib vdd vss opamp_lp

* 2 MOhm input resistor in four pieces
xr1a in n1a vss sky130_fd_pr__res_high_po w=2.85 l=4383
xr1b n1a n1b vss sky130_fd_pr__res_high_po w=2.85 l=4383
xr1c n1b n1c vss sky130_fd_pr__res_high_po w=2.85 l=4383
xr1d n1c na vss sky130_fd_pr__res_high_po w=2.85 l=4383

* 4 MOhm feedback resistor
xr2a fb n2a vss sky130_fd_pr__res_high_po w=2.85 l=4383
xr2b n2a n2b vss sky130_fd_pr__res_high_po w=2.85 l=4383
xr2c n2b n2c vss sky130_fd_pr__res_high_po w=2.85 l=4383
xr2d n2c n2d vss sky130_fd_pr__res_high_po w=2.85 l=4383
xr2e n2d n2e vss sky130_fd_pr__res_high_po w=2.85 l=4383
xr2f n2e n2f vss sky130_fd_pr__res_high_po w=2.85 l=4383
xr2g n2f n2g vss sky130_fd_pr__res_high_po w=2.85 l=4383
xr2h n2g na vss sky130_fd_pr__res_high_po w=2.85 l=4383

* 4 MOhm resistor into the summing node
xr3a na n3a vss sky130_fd_pr__res_high_po w=2.85 l=4383
xr3b n3a n3b vss sky130_fd_pr__res_high_po w=2.85 l=4383
xr3c n3b n3c vss sky130_fd_pr__res_high_po w=2.85 l=4383
xr3d n3c n3d vss sky130_fd_pr__res_high_po w=2.85 l=4383
xr3e n3d n3e vss sky130_fd_pr__res_high_po w=2.85 l=4383
xr3f n3e n3f vss sky130_fd_pr__res_high_po w=2.85 l=4383
xr3g n3f n3g vss sky130_fd_pr__res_high_po w=2.85 l=4383
xr3h n3g inn vss sky130_fd_pr__res_high_po w=2.85 l=4383

* 202 pF shunt capacitor
* c1 and c2 moved from 220 pF and 27 pF, because the 10 pF of body
* capacitance on each 4 MOhm resistor had raised q to 0.77
xc1a na vmid sky130_fd_pr__cap_mim_m3_1 w=159 l=159
xc1b na vmid sky130_fd_pr__cap_mim_m3_1 w=159 l=159
xc1c na vmid sky130_fd_pr__cap_mim_m3_1 w=159 l=159
xc1d na vmid sky130_fd_pr__cap_mim_m3_1 w=159 l=159

* 29 pF feedback capacitor
xc2 fb inn sky130_fd_pr__cap_mim_m3_1 w=120 l=120

* 4 kohm and 27 pF from the summing node give phase lead near crossover
* a bare capacitor there loads the output through c2 and costs margin
xrn inn nn vss sky130_fd_pr__res_high_po w=2.85 l=33.8
xcn nn vss sky130_fd_pr__cap_mim_m3_1 w=116 l=116
.ends lpf
