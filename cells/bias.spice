* bias core and mid-rail follower
.subckt bias vdd vss vmid vmidfb ibt ibb ibd ibl
xcore vdd vss vmidr ibt ibr ibb ibd ibl bias_core
xbuf vmidr vmidfb vmid ibr vdd vss opamp
.ends bias
