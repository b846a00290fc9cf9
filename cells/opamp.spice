* two-stage miller op-amp
.subckt opamp inp inn out ib vdd vss

* bias from the sink current at ib
xmb1 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 nb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 7.4 um rather than 8 um, since the fingered tail and sink run 8 % short of their ratio
xmb3 nb nb vss vss sky130_fd_pr__nfet_01v8 w=7.4 l=1 ad=2.146 as=2.146 pd=15.38 ps=15.38

* first stage
* wide tail and pair keep the tail 100 mV out of triode at 1.62 V and -40 C
xmt tail nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xm1 d1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xm2 o1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* second stage
xm6 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm7 out nb vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74

* miller compensation
* 15 kohm moves the zero down, for phase lead near crossover in the vmid follower
xrz o1 cz vss sky130_fd_pr__res_high_po w=1.41 l=63.9
xcca cz out sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
xccb cz out sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
.ends opamp
