* stand-in tia core: a follower of open-loop gain a0 whose only noise is rn in series with its input
.param rn=10k a0=1e4 drift=0
vdd vdd 0 dc {vdd}
vmid vmid 0 dc {0.46*vdd + drift}
rib ibt 0 1meg

.subckt tia_core in out fb vmid ib vdd vss
rn vmid p {rn}
eamp out vss p in {a0}
rf in fb 100k
.ends tia_core
