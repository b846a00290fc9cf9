* stand-in bias: vmid follows its share of the supply through one pole of time constant tau
* the pole is slower by the factor 1 + slow on the 1 ms ramp, so either ramp can be the worse
.param tau=0.5m slow=0 share=0.46
.subckt bias vdd vss vmid vmidfb ibt ibb ibd ibl
bdiv div vss v = {share}*v(vdd)
rpole div vmid {tau*(1 + slow*tramp/1m)/10p}
.ends bias
