* inverting multiple-feedback band-pass, centre near 18 kHz, q 0.81, peak gain 10.8
.subckt bpf in out fb vmid ib vdd vss
xop vmid inn out ib vdd vss opamp

* 95 kohm input resistor, at 100 kohm or less for noise
xr1 in na vss sky130_fd_pr__res_high_po w=2.85 l=831

* 106 pF coupling capacitor into the summing node
* the ratio of 16 to the feedback capacitor sets gain 10 at q 0.8
* every unit of both capacitors is the same, so that the ratio holds at every corner
* the cap_mim_m3_2 units stand over the cap_mim_m3_1 units
xca1 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca2 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca3 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca4 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca5 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca6 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca7 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca8 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca9 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca10 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca11 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca12 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca13 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca14 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca15 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca16 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca17 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca18 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca19 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca20 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca21 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca22 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca23 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca24 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca25 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca26 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca27 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca28 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca29 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca30 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca31 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca32 na inn sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xca33 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xca34 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xca35 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xca36 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xca37 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xca38 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xca39 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xca40 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xca41 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xca42 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xca43 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xca44 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xca45 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xca46 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xca47 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xca48 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xca49 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xca50 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xca51 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xca52 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xca53 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xca54 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xca55 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xca56 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xca57 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xca58 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xca59 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xca60 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xca61 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xca62 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xca63 na inn sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9

* 6.75 pF feedback capacitor
xcb1 fb na sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xcb2 fb na sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xcb3 fb na sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
xcb4 fb na sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9

* 1.09 MOhm feedback resistor in four pieces, narrow since it sets no ratio with RF
xr2a fb n2a vss sky130_fd_pr__res_high_po w=0.69 l=578.4
xr2b n2a n2b vss sky130_fd_pr__res_high_po w=0.69 l=578.4
xr2c n2b n2c vss sky130_fd_pr__res_high_po w=0.69 l=578.4
xr2d n2c inn vss sky130_fd_pr__res_high_po w=0.69 l=578.4

* 3.4 pF from the summing node to vss keeps the loop gain under 0 dB above 20 mhz,
* where the op-amp's phase falls away, as the body capacitance of wide strips once did
* to vss rather than vmid, since an adc sample on vmid then reaches the output 0.2 nA less
xcs1 inn vss sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
xcs2 inn vss sky130_fd_pr__cap_mim_m3_2 w=28.9 l=28.9
.ends bpf
