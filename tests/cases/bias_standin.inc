* stand-in bias: vmid at 0.46 of the supply plus drift, and the current sinks as resistors
.param drift=0
.subckt bias vdd vss vmid vmidfb ibt ibb ibd ibl
bvmid vmid vss v = 0.46*v(vdd) + {drift}
rt ibt vss 1meg
rb ibb vss 1meg
rd ibd vss 1meg
rl ibl vss 1meg
.ends bias
