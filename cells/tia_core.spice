* transimpedance amplifier core
.subckt tia_core in out fb vmid ib vdd vss

* bias from the sink current at ib
xmb1 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* 8.5 um sends 0.53 of ib into the nmos diode, to restore the tail lost to finger thresholds
xmb2 nb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.5 l=2 ad=2.465 as=2.465 pd=17.58 ps=17.58
xmb3 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first stage
xmt tail nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm1 d1 in tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=11.6 pd=41.16 ps=82.32
xm2 o1 vmid tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=11.6 pd=41.16 ps=82.32
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=4 ad=1.16 as=1.45 pd=9.16 ps=11.45
xm4 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=4 ad=1.16 as=1.45 pd=9.16 ps=11.45

* second stage
* m6 stays wide for the second pole, so the first stage sits about 1.5 mV off balance
xm6 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* sized to drive rf and the band-pass input with 5 uA of ambient
xm7 out nb vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22

* miller compensation
xrz o1 cz vss sky130_fd_pr__res_high_po w=1.41 l=7.5
* 5.2 pF rather than more, so the loop crosses where the cf zero has returned its phase
xcc1 cz out sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3
xcc2 cz out sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3
xcc3 cz out sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3

* feedback resistor, 100 kohm in four strips
* 2.85 um wide, so the corner width shift of the poly moves it little
xrf1 in nf1 vss sky130_fd_pr__res_high_po w=2.85 l=217.9
xrf2 nf1 nf2 vss sky130_fd_pr__res_high_po w=2.85 l=217.9
xrf3 nf2 nf3 vss sky130_fd_pr__res_high_po w=2.85 l=217.9
xrf4 nf3 fb vss sky130_fd_pr__res_high_po w=2.85 l=217.9

* feedback capacitor, four 1 pF units
xcf1 in fb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcf2 in fb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcf3 in fb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcf4 in fb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends tia_core
