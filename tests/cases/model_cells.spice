* filter cells for the model's netlist reader, with MOS and stacked MIM capacitors

* a resistive divider with every capacitor kind on its middle node
.subckt mixed in out fb vmid ib vdd vss
xop vmid inn out ib vdd vss opamp
xr1 in na vss sky130_fd_pr__res_high_po w=0.69 l=50
xr2 na inn vss sky130_fd_pr__res_high_po w=0.69 l=50
xr3 fb inn vss sky130_fd_pr__res_high_po w=0.69
+ l=100
xcn na vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs na vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmn vss na vss vss sky130_fd_pr__nfet_01v8 w=10 l=10
xml vss na vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10
xmp vdd na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10
xma vss na vss vss sky130_fd_pr__pfet_01v8_lvt w=10 l=10
xmh vdd na vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=0 as=0
xsw out inn fb ib ib vdd vss demod_sw
.ends mixed

* a transistor that is not a capacitor
.subckt follower in out fb vmid ib vdd vss
xop vmid inn out ib vdd vss opamp
xr1 in inn vss sky130_fd_pr__res_high_po w=0.69 l=50
xm1 vdd in out vss sky130_fd_pr__nfet_01v8 w=10 l=1
.ends follower

* an nfet whose body would be the n-well
.subckt nwell in out fb vmid ib vdd vss
xop vmid inn out ib vdd vss opamp
xr1 in inn vss sky130_fd_pr__res_high_po w=0.69 l=50
xm1 vdd inn vdd vdd sky130_fd_pr__nfet_01v8 w=10 l=10
.ends nwell

* a pfet whose well sits on a signal node
.subckt floating in out fb vmid ib vdd vss
xop vmid inn out ib vdd vss opamp
xr1 in inn vss sky130_fd_pr__res_high_po w=0.69 l=50
xm1 na inn na na sky130_fd_pr__pfet_01v8_lvt w=10 l=10
.ends floating

* a resistor the model has no value for
.subckt xhigh in out fb vmid ib vdd vss
xop vmid inn out ib vdd vss opamp
xr1 in inn vss sky130_fd_pr__res_xhigh_po_0p69 l=50
.ends xhigh

* a bare SPICE capacitor
.subckt bare in out fb vmid ib vdd vss
xop vmid inn out ib vdd vss opamp
xr1 in inn vss sky130_fd_pr__res_high_po w=0.69 l=50
c1 inn vss 1p
.ends bare

* a MIM capacitor without its length
.subckt nolength in out fb vmid ib vdd vss
xop vmid inn out ib vdd vss opamp
xr1 in inn vss sky130_fd_pr__res_high_po w=0.69 l=50
xc1 inn vss sky130_fd_pr__cap_mim_m3_2 w=30
.ends nolength
