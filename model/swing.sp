model low-pass swing
* the model's command bench adds the corner's header and cell netlist ahead of this text
.include cells/bias.spice
.include cells/lpf.spice

vdd vdd 0 {vdd}
xb vdd 0 vmid vmid ibt ibb ibd ibl bias
xlpf lin lout lout vmid ibl vdd 0 lpf
vlin linx vmid dc 0
rlin linx lin 1k
clout lout 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* static transfer of the low-pass, swept at dc
dc vlin -1 1 10m
let lpf_v = v(lout) - v(vmid)
wrdata swing_lpf.txt lpf_v
echo "model swing done"
.endc
.end
