* low-offset op-amp for the output low-pass
.subckt opamp_lp inp inn out ib vdd vss

* bias from the sink current at ib
xmb1 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 nb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb3 nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 1 Mohm and 6 pF ahead of every nmos bias gate, a pole near 27 kHz
* The bias core's sink current follows a supply ripple, and through the output stage's
* current source it reached out.
xrf nb nf vss sky130_fd_pr__res_high_po w=0.69 l=2122.2
xcf vss nf vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

* cascode gate, a diode matched to the cascodes and 67 kohm above the tail
* The pair's drains sit 0.13 V (ss_cold) to 0.25 V (ff_hot) above the tail.
xmb4 cas ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb5 cas cas nc vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrc nc tail vss sky130_fd_pr__res_high_po w=0.69 l=141.1

* input stage
* 10 kohm ahead of the inp gate
* The sampling kick on vmid drew the pair's gate charge straight out of vmid, which
* doubled the shift that vmid_adc_load reads at ff_hot. A larger resistor costs supply
* rejection, since out must follow vmid at 100 kHz.
xrs inp inpf vss sky130_fd_pr__res_high_po w=0.69 l=20.1
* the tail carries the pair and the cascode gate's current
xmt tail nf vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 600/20 pair for its flicker noise
xm1 x1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=600 l=20 nf=4 ad=87.0 as=130.5 pd=601.16 ps=901.74
xm2 x2 inpf tail vss sky130_fd_pr__nfet_01v8_lvt w=600 l=20 nf=4 ad=87.0 as=130.5 pd=601.16 ps=901.74
* cascodes hold both pair drains at one voltage, so o1 can rest at the output gate's level
xm5a d1 cas x1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5b o1 cas x2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* loads at the longest length the models allow, for their flicker noise
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output stage
* The output device is an nmos common source, so the miller capacitor refers out to vss
* and a supply ripple above the loop's crossover stays off out. xm7 is narrow so that o1
* rests near 0.95 V, above the cascodes' sources at every corner.
* The pmos source runs in weak inversion for a low saturation voltage with out at 1.5 V.
* It is 6 um long and its mirror is cascoded, because their output conductance let the
* supply ripple through to out.
xm9 n9 nf vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm9c n10 cas n9 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm10 n10 n10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=6 ad=34.8 as=34.8 pd=240.58 ps=240.58
xm6a out n10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=6 ad=34.8 as=34.8 pd=240.58 ps=240.58
xm6b out n10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=6 ad=34.8 as=34.8 pd=240.58 ps=240.58
xm6c out n10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=6 ad=34.8 as=34.8 pd=240.58 ps=240.58
xm6d out n10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=6 ad=34.8 as=34.8 pd=240.58 ps=240.58
xm6e out n10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=6 ad=34.8 as=34.8 pd=240.58 ps=240.58
xm6f out n10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=6 ad=34.8 as=34.8 pd=240.58 ps=240.58
xm7 out o1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* miller compensation, 25 kohm zero and 29 pF of mim in 16 units, m3_2 over m3_1
xrz o1 cz vss sky130_fd_pr__res_high_po w=0.69 l=52.0
xcc1 cz out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2 cz out sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcc3 cz out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc4 cz out sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcc5 cz out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc6 cz out sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcc7 cz out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc8 cz out sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcc9 cz out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc10 cz out sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcc11 cz out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc12 cz out sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcc13 cz out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc14 cz out sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcc15 cz out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc16 cz out sky130_fd_pr__cap_mim_m3_2 w=30 l=30
.ends opamp_lp
