* stand-in channel whose output loses the share squeeze of its gain per 3.16 uA of interferer
* vt and vb swing with the interferer, as the TIA and band-pass outputs would
.param ipk=100n ripple=0 delay=0 gain=1.273e6 squeeze=0 swing=0.5
vdd vdd 0 dc {vdd}
xdut out vmid standin_channel

.subckt standin_channel out vmid
vmid vmid 0 dc {0.46*vdd}
bvt vt 0 v = v(vmid) + {0.8*swing}*sin(2*3.14159265*2e3*time)*{iintpk}/3.16u
bvb vb 0 v = v(vmid) + {swing}*sin(2*3.14159265*2e3*time)*{iintpk}/3.16u
bout out 0 v = v(vmid) + {gain}*{ipk}*(1 - {squeeze}*{iintpk}/3.16u)*(1 - exp(-time/0.3m))
.ends standin_channel
