* demodulator switch, its clock driver and the chopper clock
.subckt demod_sw a b y clk ch chb vdd vss

* input buffer
xmi1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmi2n clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi2p clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* phase a, high with clk, held off until phase b is back
xma1p sa clkb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30
xma2p na fbb sa vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30
xma1n na clkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xma2n na fbb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* phase b, high with clk low, held off until phase a is back
xmb1p sb clkd vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30
xmb2p nb fba sb vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30
xmb1n nb clkd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmb2n nb fba vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* gate drivers
xmga1n gan na vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmga1p gan na vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmga2n ga gan vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmga2p ga gan vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmgb1n gbn nb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmgb1p gbn nb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmgb2n gb gbn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmgb2p gb gbn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* non-overlap delay
* long, narrow inverters set the dead time
xmda1n da1 ga vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmda1p da1 ga vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmda2n fba da1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmda2p fba da1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdb1n db1 gb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdb1p db1 gb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdb2n fbb db1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdb2p fbb db1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* chopper clock divider
* clocked inverters, so that neither latch can write back into the other
* master open in phase b and slave in phase a, so ch changes only after the b gate is off
* 1 um lengths keep the latch nodes slow, since at minimum length the simulator
* flipped the idle latches at a clock breakpoint after long steps

* master
xdmip1 mixp s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdmip2 m1 gbn mixp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdmin2 m1 gb mixn vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdmin1 mixn s2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdmn m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdmp m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdmfp1 mfxp m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdmfp2 m1 gb mfxp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdmfn2 m1 gbn mfxn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdmfn1 mfxn m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* slave
* skewed towards s1 low, so that an operating point with the clock held
* settles there and not on the balanced point of the loop
xdsip1 sixp m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdsip2 s1 gan sixp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdsin2 s1 ga sixn vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdsin1 sixn m1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdsn s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdsp s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdsfp1 sfxp s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdsfp2 s1 ga sfxp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdsfn2 s1 gan sfxn vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdsfn1 sfxn s2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdqn s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdqp s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.49 as=0.49 pd=3.94 ps=3.94

* chopper clock outputs
xmch1n ch s3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmch1p ch s3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmch2n chb s2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmch2p chb s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* transmission gates
* lvt, since standard devices leave a dead zone at mid-rail on 1.62 V
* n and p gate areas nearly match (1.2 and 1.4 um2), to balance the injected charge
xmsan a ga y vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsap a gan y vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsbn b gb y vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsbp b gbn y vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends demod_sw
