* cells with known footprints for the area estimate
.subckt amp inp out vdd vss
xm1 out inp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=4 ad=1 as=1 pd=1 ps=1
xr1 out inp vss sky130_fd_pr__res_high_po w=0.69 l=100
.ends amp

.subckt stack a b vdd vss
xamp a b vdd vss amp
xc1 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3 a b sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xg1 vss a vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=4 ad=1 as=1 pd=1 ps=1
.ends stack

.subckt gates a vdd vss
xg1 vss a vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 nf=1 ad=1 as=1 pd=1 ps=1
xg2 vdd a vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=20 nf=1 ad=1 as=1 pd=1 ps=1
xc1 a vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends gates

.subckt wide a b vss
xc1 a b sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xr1 a b vss sky130_fd_pr__res_high_po w=1 l=100
.ends wide

.subckt odd a b
xq1 a b unknown_model w=1 l=1
.ends odd
