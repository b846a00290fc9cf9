* constant-gm bias and mid-rail divider
.subckt bias_core vdd vss vmidr vmid ibt ibr ibb ibd ibl

* beta multiplier
* lvt pmos mirror, since a standard pfet diode leaves too little at 1.62 V and -40 C
xmp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2a vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2b vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2c vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2d vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs ns vss vss sky130_fd_pr__res_high_po w=2 l=240

* start-up
* weak pull-up keeps st high until vbn rises, then mst is off
* two 10 um devices in series, since a single 20 um pfet falls in a model bin
* that fails the parameter check at ss
xmspa sp vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmspb st vss sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsn st vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmst vbp st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* current sinks, scaled by width against the 4 um of mn1
xmot ibt vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmor ibr vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmob ibb vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmod ibd vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmol ibl vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* mid-rail divider
* 0.46 of the supply rather than half, for output headroom at 1.62 V
xrd1 vdd vdiv vss sky130_fd_pr__res_high_po w=0.35 l=6500
xrd2 vdiv vss vss sky130_fd_pr__res_high_po w=0.35 l=5540

* two-pole filter, 3 MOhm of divider into 66 pF, then 12 MOhm into 15 pF
* two poles at 370 to 590 Hz rather than one below 150 Hz, so vmid recovers
* from a supply step within about 1 ms and 20 khz is still cut by 52 dB
* mos gate for a fifth of the mim area, since the node sits well above vt
xcf1 vss vdiv vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcf2 vss vdiv vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcf3 vss vdiv vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcf4 vss vdiv vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcf5 vss vdiv vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcf6 vss vdiv vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcf7 vss vdiv vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcf8 vss vdiv vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcf9 vss vdiv vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xrl vdiv vmidr vss sky130_fd_pr__res_high_po w=0.35 l=12040
xcr1 vss vmidr vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcr2 vss vmidr vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58

* vmid decoupling, 102 pF of gate
* without it a 10 pF adc sample pulls vmid down by 0.38 V behind the isolating resistor
xcm1 vss vmid vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcm2 vss vmid vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcm3 vss vmid vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcm4 vss vmid vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcm5 vss vmid vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcm6 vss vmid vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcm7 vss vmid vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcm8 vss vmid vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcm9 vss vmid vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcm10 vss vmid vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcm11 vss vmid vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcm12 vss vmid vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcm13 vss vmid vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcm14 vss vmid vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
.ends bias_core
