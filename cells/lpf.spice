* inverting multiple-feedback low-pass, gain -2, 500 Hz, q 0.71
.subckt lpf in out fb vmid ib vdd vss
xop vmid inn out ib vdd vss opamp_lp

* 1.5 MOhm input resistor in three pieces
xr1a in n1a vss sky130_fd_pr__res_high_po w=2.85 l=4383
xr1b n1a n1b vss sky130_fd_pr__res_high_po w=2.85 l=4383
xr1c n1b na vss sky130_fd_pr__res_high_po w=2.85 l=4383

* 3 MOhm feedback resistor
xr2a fb n2a vss sky130_fd_pr__res_high_po w=2.85 l=4383
xr2b n2a n2b vss sky130_fd_pr__res_high_po w=2.85 l=4383
xr2c n2b n2c vss sky130_fd_pr__res_high_po w=2.85 l=4383
xr2d n2c n2d vss sky130_fd_pr__res_high_po w=2.85 l=4383
xr2e n2d n2e vss sky130_fd_pr__res_high_po w=2.85 l=4383
xr2f n2e na vss sky130_fd_pr__res_high_po w=2.85 l=4383

* 1 MOhm resistor into the summing node
xr3a na n3a vss sky130_fd_pr__res_high_po w=2.85 l=4383
xr3b n3a inn vss sky130_fd_pr__res_high_po w=2.85 l=4383

* 439 pF shunt capacitor
xc1a na vmid sky130_fd_pr__cap_mim_m3_1 w=156.2 l=156.2
xc1b na vmid sky130_fd_pr__cap_mim_m3_1 w=156.2 l=156.2
xc1c na vmid sky130_fd_pr__cap_mim_m3_1 w=156.2 l=156.2
xc1d na vmid sky130_fd_pr__cap_mim_m3_1 w=156.2 l=156.2
xc1e na vmid sky130_fd_pr__cap_mim_m3_1 w=156.2 l=156.2
xc1f na vmid sky130_fd_pr__cap_mim_m3_1 w=156.2 l=156.2
xc1g na vmid sky130_fd_pr__cap_mim_m3_1 w=156.2 l=156.2
xc1h na vmid sky130_fd_pr__cap_mim_m3_1 w=156.2 l=156.2
xc1i na vmid sky130_fd_pr__cap_mim_m3_1 w=156.2 l=156.2

* 75 pF feedback capacitor
xc2 fb inn sky130_fd_pr__cap_mim_m3_1 w=194 l=194

* 6.8 kohm and 180 pF from the summing node lower the feedback factor, because the
* charge of the op-amp's large input pair lags near crossover, and give phase lead there
* a bare capacitor there loads the output through c2 and costs margin
xrn inn nn vss sky130_fd_pr__res_high_po w=2.85 l=60
xcn nn vss sky130_fd_pr__cap_mim_m3_1 w=300 l=300
.ends lpf
