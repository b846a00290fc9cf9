* constant-gm bias and mid-rail divider
.subckt bias_core vdd vss vmidr vmid ibt ibr ibb ibd ibl

* beta multiplier
* lvt pmos mirror, since a standard pfet diode leaves too little at 1.62 V and -40 C
xmp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the nmos pair and every sink are one 2/3 unit, so that each ratio is a count of units
* diode of three units against twelve
xmn1a vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1b vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1c vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2a vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2b vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2c vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2d vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2e vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2f vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2g vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2h vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2i vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2j vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2k vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2l vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs ns vss vss sky130_fd_pr__res_high_po w=2.85 l=348

* start-up
* weak pull-up keeps st high until vbn rises, then mst is off
* 10 um devices in series, since a single 20 um pfet falls in a model bin
* that fails the parameter check at ss
* the sink is four units of 2/1 against the pull-up's 0.42/40, so that st stays below 10 mV
* once the core runs, even at -40 C and 1.98 V where the pull-up is strongest
xmspa spa vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmspb spb vss spa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmspc spc vss spb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmspd st vss spc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsna st vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsnb st vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsnc st vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsnd st vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmst vbp st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* current sinks, ratios to the diode current at tt
* tia core, 18 units, 6.22 times
xmota ibt vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmotb ibt vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmotc ibt vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmotd ibt vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmote ibt vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmotf ibt vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmotg ibt vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoth ibt vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoti ibt vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmotj ibt vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmotk ibt vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmotl ibt vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmotm ibt vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmotn ibt vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoto ibt vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmotp ibt vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmotq ibt vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmotr ibt vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vmid buffer, 5 units, 1.73 times
xmora ibr vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmorb ibr vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmorc ibr vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmord ibr vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmore ibr vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* band-pass, 9 units, 3.09 times
xmoba ibb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmobb ibb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmobc ibb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmobd ibb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmobe ibb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmobf ibb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmobg ibb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmobh ibb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmobi ibb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* demodulator, 5 units, 1.73 times
xmoda ibd vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmodb ibd vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmodc ibd vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmodd ibd vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmode ibd vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low-pass, 5 units, 1.73 times
xmola ibl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmolb ibl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmolc ibl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmold ibl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmole ibl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mid-rail divider
* 0.46 of the supply rather than half, for output headroom at 1.62 V
xrd1 vdd vdiv vss sky130_fd_pr__res_high_po w=0.35 l=650
xrd2 vdiv vss vss sky130_fd_pr__res_high_po w=0.35 l=554

* two-pole filter, 2.6 MOhm into 59 pF, then 7.8 MOhm into 29 pF
* -3 dB at about 330 to 530 Hz with two poles rather than one below 150 Hz, so vmid recovers
* from a supply step within about 1 ms and 20 khz is still cut by 53 dB
* the divider draws 1.5 uA and leaves the first pole to a strip of its own,
* since resistance in the divider costs four times its share of that pole
* mos gate, since the nodes sit well above vt
xrf vdiv vfil vss sky130_fd_pr__res_high_po w=0.35 l=2287
xcf1 vss vfil vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcf2 vss vfil vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcf3 vss vfil vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcf4 vss vfil vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcf5 vss vfil vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcf6 vss vfil vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcf7 vss vfil vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcf8 vss vfil vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xrl vfil vmidr vss sky130_fd_pr__res_high_po w=0.35 l=7788
xcr1 vss vmidr vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcr2 vss vmidr vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcr3 vss vmidr vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcr4 vss vmidr vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58

* vmid decoupling, 100 pF of gate and mim
* without it a 10 pF adc sample pulls vmid down by 0.38 V behind the isolating resistor
* the mim units stand over the gates of the filter
xcm1 vss vmid vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcm2 vss vmid vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcm3 vss vmid vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcm4 vss vmid vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcm5 vss vmid vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcm6 vss vmid vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcma1 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcma2 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcma3 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcma4 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcma5 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcma6 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcma7 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcma8 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcma9 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcma10 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcma11 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcma12 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcma13 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmb1 vmid vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmb2 vmid vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmb3 vmid vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmb4 vmid vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmb5 vmid vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmb6 vmid vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmb7 vmid vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmb8 vmid vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmb9 vmid vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmb10 vmid vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmb11 vmid vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmb12 vmid vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmb13 vmid vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmb14 vmid vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmb15 vmid vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmb16 vmid vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmb17 vmid vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcmb18 vmid vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
.ends bias_core
