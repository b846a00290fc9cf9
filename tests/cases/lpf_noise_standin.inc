* stand-in low-pass: an inverting gain of its own, whose only noise is rn in series with its input
.param rn=10meg gain=2 drift=0
.subckt lpf in out fb vmid ib vdd vss
rn in na {rn}
einv inn vss na vss 1
eout out vmid inn vmid {-gain}
rfb fb vss 1g
rib ib vss 1meg
.ends lpf
