* inverting multiple-feedback band-pass, centre near 18 kHz, q 0.78, peak gain 10.7
.subckt bpf in out fb vmid ib vdd vss
xop vmid inn out ib vdd vss opamp

* input resistor at 100 kohm or less for noise
xr1 in na vss sky130_fd_pr__res_high_po w=2.85 l=875

* 106 pF coupling capacitor into the summing node
* the ratio of 16 to the feedback capacitor sets gain 10 at q 0.78
xca1 na inn sky130_fd_pr__cap_mim_m3_1 w=115 l=115
xca2 na inn sky130_fd_pr__cap_mim_m3_1 w=115 l=115
xca3 na inn sky130_fd_pr__cap_mim_m3_1 w=115 l=115
xca4 na inn sky130_fd_pr__cap_mim_m3_1 w=115 l=115

* 6.7 pF feedback capacitor
xcb fb na sky130_fd_pr__cap_mim_m3_1 w=58 l=58

* 1.09 MOhm feedback resistor in four pieces
xr2a fb n2a vss sky130_fd_pr__res_high_po w=2.85 l=2395
xr2b n2a n2b vss sky130_fd_pr__res_high_po w=2.85 l=2395
xr2c n2b n2c vss sky130_fd_pr__res_high_po w=2.85 l=2395
xr2d n2c inn vss sky130_fd_pr__res_high_po w=2.85 l=2395
.ends bpf
