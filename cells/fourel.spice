* fourel channel
.subckt fourel iin clk out vmid vdd vss
xbias vdd vss vmid vmid ibt ibb ibd ibl bias
xtia iin vt vt vmid ibt vdd vss tia_core
xbpf vt vb vb vmid ibb vdd vss bpf
xdem vb vd vinv vinv clk vmid ibd vdd vss demod
xlpf vd out out vmid ibl vdd vss lpf
.ends fourel
