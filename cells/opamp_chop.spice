* chopper-stabilised two-stage op-amp
.subckt opamp_chop inp inn out ch chb ib vdd vss

* bias from the sink current at ib
xmb1 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 nb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 7.4 um rather than 8 um, since the fingered tail and sink run 8 % short of their ratio
xmb3 nb nb vss vss sky130_fd_pr__nfet_01v8 w=7.4 l=1 ad=2.146 as=2.146 pd=15.38 ps=15.38

* input chopper
* with ch high m1 takes inn and m3 is the diode, with ch low m1 takes inp and m4 is the diode
xsi1n inn ch g1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsi1p inn chb g1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsi2n inp ch g2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsi2p inp chb g2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsi3n inp chb g1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsi3p inp ch g1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsi4n inn chb g2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsi4p inn ch g2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* first stage
* wide tail and pair keep the tail 100 mV out of triode at 1.62 V and -40 C
xmt tail nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xm1 x1 g1 tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xm2 x2 g2 tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xm3 x1 gl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4 x2 gl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* load chopper, diode connection and output swapped together
xsd1n x1 ch gl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsd1p x1 chb gl vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsd2n x2 chb gl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsd2p x2 ch gl vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xso1n x2 ch o1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xso1p x2 chb o1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xso2n x1 chb o1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xso2p x1 ch o1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* second stage
* m6 has the loads' length, so that o1 rests at the diode voltage at every corner
xm6a out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm6b out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm7 out nb vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74

* miller compensation
xrz o1 cz vss sky130_fd_pr__res_high_po w=1.41 l=63
xcca cz out sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
xccb cz out sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
.ends opamp_chop
