* The cells of bench bpf_ac
* bias_core
.subckt bias_core vdd vss vmidr ibt ibr ibb ibd ibl
xmp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2a vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2b vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2c vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2d vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs ns vss vss sky130_fd_pr__res_high_po w=2 l=240
xmsp st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsn st vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmst vbp st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmot ibt vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmor ibr vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmob ibb vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmod ibd vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmol ibl vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrd1 vdd vdiv vss sky130_fd_pr__res_high_po w=1 l=615
xrd2 vdiv vss vss sky130_fd_pr__res_high_po w=1 l=615
xrf vdiv vmidr vss sky130_fd_pr__res_high_po w=1 l=307
xcf1 vmidr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf2 vmidr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf3 vmidr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf4 vmidr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf5 vmidr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf6 vmidr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf7 vmidr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf8 vmidr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf9 vmidr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf10 vmidr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf11 vmidr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf12 vmidr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf13 vmidr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf14 vmidr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf15 vmidr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf16 vmidr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf17 vmidr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf18 vmidr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf19 vmidr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf20 vmidr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends bias_core

* opamp
.subckt opamp inp inn out ib vdd vss
xmb1 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 nb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb3 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt tail nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm1 d1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2 o1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm7 out nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrz o1 cz vss sky130_fd_pr__res_high_po w=1 l=30
xcc cz out sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends opamp
