* bias parent with its buffer output opened for a tian probe (out to outfb), and vmidr brought out for its wire
* every device line must stay that of cells/bias.spice, which tests/test_loop_bias_open.py checks
.subckt bias_open vdd vss vmid vmidfb ibt ibb ibd ibl out outfb vmidr
xcore vdd vss vmidr vmid ibt ibr ibb ibd ibl bias_core
xbuf vmidr inn out ibr vdd vss opamp
xriso outfb vmid vss sky130_fd_pr__res_high_po w=2.85 l=2.5
xrfb vmidfb inn vss sky130_fd_pr__res_high_po w=0.69 l=424
xcfb1 outfb inn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcfb2 outfb inn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcfb3 outfb inn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcfb4 outfb inn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcfb5 outfb inn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcfb6 outfb inn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
.ends bias_open
