* low-offset op-amp for the output low-pass
.subckt opamp_lp inp inn out ib vdd vss

* bias from the sink current at ib
xmb1 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 nb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb3 nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input stage
* the pair is 600/20 for its flicker noise, and its gate capacitance sets the
* low-pass loop crossover (see the lead network in lpf)
xmt tail nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1 d1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=600 l=20 ad=174 as=174 pd=1200.58 ps=1200.58
xm2 o1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=600 l=20 ad=174 as=174 pd=1200.58 ps=1200.58
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output stage
* m5 copies the loads, so o1 rests at d1
* two mirrors carry its current to m6, which runs in weak inversion for a low saturation voltage
* m8 and m9 are long because their flicker noise reached the input
xm5a n8 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5b n8 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8 n8 n8 vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm9 n10 n8 vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm10 n10 n10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm6a out n10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm6b out n10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm6c out n10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm6d out n10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm6e out n10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm6f out n10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm7 out nb vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58

* miller compensation with nulling resistor
xrz o1 cz vss sky130_fd_pr__res_high_po w=1.41 l=56
xcc cz out sky130_fd_pr__cap_mim_m3_1 w=80 l=80
.ends opamp_lp
