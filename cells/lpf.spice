* inverting multiple-feedback low-pass, gain -2, 500 Hz, q 0.71
.subckt lpf in out fb vmid ib vdd vss
xop vmid inn out ib vdd vss opamp_lp

* Every resistor is made of 575 kohm strips 0.69 um wide, so the gain of -2 is a ratio of
* strip counts and the width's corner shift cancels. 575 kohm is 1.15 times the earlier
* 500 kohm, as far as the noise row allows, to shrink c1 and c2.
* r1, three strips
xr1a in n1a vss sky130_fd_pr__res_high_po w=0.69 l=1219.8
xr1b n1a n1b vss sky130_fd_pr__res_high_po w=0.69 l=1219.8
xr1c n1b na vss sky130_fd_pr__res_high_po w=0.69 l=1219.8

* r2, six strips
xr2a fb n2a vss sky130_fd_pr__res_high_po w=0.69 l=1219.8
xr2b n2a n2b vss sky130_fd_pr__res_high_po w=0.69 l=1219.8
xr2c n2b n2c vss sky130_fd_pr__res_high_po w=0.69 l=1219.8
xr2d n2c n2d vss sky130_fd_pr__res_high_po w=0.69 l=1219.8
xr2e n2d n2e vss sky130_fd_pr__res_high_po w=0.69 l=1219.8
xr2f n2e na vss sky130_fd_pr__res_high_po w=0.69 l=1219.8

* r3, two strips
xr3a na n3a vss sky130_fd_pr__res_high_po w=0.69 l=1219.8
xr3b n3a inn vss sky130_fd_pr__res_high_po w=0.69 l=1219.8

* c1, 386 pF of nfet_01v8_lvt gate to vss
* na rests at vmid (0.75 V to 0.91 V), where the gate is in inversion and its capacitance
* moves less than 2 %. A gate to vmid would sit at zero bias.
xc1a vss na vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=20 nf=2 ad=29.0 as=58.0 pd=200.58 ps=401.16
xc1b vss na vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=20 nf=2 ad=29.0 as=58.0 pd=200.58 ps=401.16
xc1c vss na vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=20 nf=2 ad=29.0 as=58.0 pd=200.58 ps=401.16
xc1d vss na vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=20 nf=2 ad=29.0 as=58.0 pd=200.58 ps=401.16
xc1e vss na vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=20 nf=2 ad=29.0 as=58.0 pd=200.58 ps=401.16
xc1f vss na vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=20 nf=2 ad=29.0 as=58.0 pd=200.58 ps=401.16
xc1g vss na vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=20 nf=2 ad=29.0 as=58.0 pd=200.58 ps=401.16
xc1h vss na vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=20 nf=2 ad=29.0 as=58.0 pd=200.58 ps=401.16
xc1i vss na vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=20 nf=2 ad=29.0 as=58.0 pd=200.58 ps=401.16
xc1j vss na vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=20 nf=2 ad=29.0 as=58.0 pd=200.58 ps=401.16
xc1k vss na vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=20 nf=2 ad=29.0 as=58.0 pd=200.58 ps=401.16
xc1l vss na vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=20 nf=2 ad=29.0 as=58.0 pd=200.58 ps=401.16
xc1m vss na vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=20 nf=2 ad=29.0 as=58.0 pd=200.58 ps=401.16

* c2, 64 pF of mim in 35 units, m3_2 over m3_1
xc2_1 fb inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_2 fb inn sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xc2_3 fb inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_4 fb inn sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xc2_5 fb inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_6 fb inn sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xc2_7 fb inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_8 fb inn sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xc2_9 fb inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_10 fb inn sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xc2_11 fb inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_12 fb inn sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xc2_13 fb inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_14 fb inn sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xc2_15 fb inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_16 fb inn sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xc2_17 fb inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_18 fb inn sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xc2_19 fb inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_20 fb inn sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xc2_21 fb inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_22 fb inn sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xc2_23 fb inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_24 fb inn sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xc2_25 fb inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_26 fb inn sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xc2_27 fb inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_28 fb inn sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xc2_29 fb inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_30 fb inn sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xc2_31 fb inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_32 fb inn sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xc2_33 fb inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_34 fb inn sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xc2_35 fb inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends lpf
