* a small hierarchy for the headroom table
.subckt opamp inp inn out ib vdd vss
xmt tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1 as=1 pd=1 ps=1
xm1 d1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1 as=1 pd=1 ps=1
xm6 out d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1 as=1 pd=1 ps=1
xcap vss out vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 ad=1 as=1 pd=1 ps=1
.ends opamp

.subckt fourel a b vdd vss
xbuf a b c ib vdd vss opamp
xr1 a b vss sky130_fd_pr__res_high_po w=0.69 l=10
.ends fourel

.subckt stray a vss
xq9 a a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=1 as=1 pd=1 ps=1
.ends stray
