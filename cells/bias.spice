* bias core and mid-rail buffer
.subckt bias vdd vss vmid vmidfb ibt ibb ibd ibl
xcore vdd vss vmidr vmid ibt ibr ibb ibd ibl bias_core
xbuf vmidr inn out ibr vdd vss opamp

* 429 ohm keeps loads up to 1 nF out of the fast loop
xriso out vmid vss sky130_fd_pr__res_high_po w=2.85 l=2.5

* feedback from vmid below about 80 khz and from the op-amp output above
xrfb vmidfb inn vss sky130_fd_pr__res_high_po w=0.69 l=424
xcfb1 out inn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcfb2 out inn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcfb3 out inn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcfb4 out inn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcfb5 out inn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcfb6 out inn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
.ends bias
