* stand-in channel read through the low-pass input xdut.vd and summing node xdut.xlpf.inn
* level is the output that the low-pass settles to, above vmid, and out reaches lowpass times it over 0.3 ms
* supply ripple is demodulated by the reference (inphase) and by the reference delayed a quarter period (quadrature)
* the adc sampler's gate, weighted by a 20 kHz sine plus kickbias, moves the level by kick, scaled with the vmid decoupling
* sumshare moves that share of the ripple term from vd to the summing node
* start sets the output against vmid at the operating point, and dies away within microseconds
* residue and residue2 are the carrier's first two harmonics left on out, feed the share of the supply
* ripple that out follows, its amplitude modulated by feedmod at the reference
* bounce on the anode or the chip ground is demodulated like the ripple (anodein, anodequad, chipin,
* chipquad), and out follows the chip ground by chipfeed
.param ipk=100n ripple=0 delay=0 gain=1.273e6 dark=0 sum=0 lowpass=1 compress=0
+ inphase=0 quadrature=0 kick=0 kickphase=0 loadkick=0 loaddark=0 decouple=0 start=0 sumshare=0 kickbias=0
+ residue=5m residue2=0 feed=0 feedmod=0 anodein=0 anodequad=0 chipin=0 chipquad=0 chipfeed=0
vdd vdd 0 dc {vdd} sin({vdd} {ripple} 100k {delay} 0 0)
vanode anode 0 dc 0 sin(0 0 20k 0 0 0)
vchip chip 0 dc 0 sin(0 0 100k 0 0 0)
rload vdd 0 6k
vmid vmid 0 dc {0.46*vdd}

* reference in phase and in quadrature
vref0 ref0 0 pulse(-1 1 0 1n 1n 24.998u 50u)
vref90 ref90 0 pulse(-1 1 12.5u 1n 1n 24.998u 50u)

* sampler gate, held low when the deck has no sampler
rgconn gconn 0 1g

* settled level, and the low-pass input and summing node that predict it
* vd carries a 20 kHz wave and an early transient that whole-period averages after 0.1 ms must not see
bripple ripple 0 v = ({inphase}*v(ref0) + {quadrature}*v(ref90))*(v(vdd) - {vdd})
+ + ({anodein}*v(ref0) + {anodequad}*v(ref90))*v(anode) + ({chipin}*v(ref0) + {chipquad}*v(ref90))*v(chip)
bsettled level 0 v = {dark + gain*ipk*(1 + compress*ipk/500n) + loaddark*decouple/990p} + v(ripple)
+ + {kick*(1 + loadkick*decouple/990p)}*v(gconn)/{vdd}*(sin(2*pi*20e3*time + {kickphase}) + {kickbias})
bvd xdut.vd 0 v = v(vmid) - v(level)/2 + {1.5*sum} + {sumshare/2}*v(ripple) + 40m*sin(2*pi*20e3*time) + 50m*exp(-time/10u)
binn xdut.xlpf.inn 0 v = v(vmid) + {sum} + {sumshare/3}*v(ripple)
bout out 0 v = v(vmid) + {start}*exp(-time/1u) + {lowpass}*v(level)*(1 - exp(-time/0.3m))
+ + {residue}*sin(2*pi*20e3*time) + {residue2}*cos(2*pi*40e3*time)
+ + {feed}*(v(vdd) - {vdd})*(1 + {feedmod}*sin(2*pi*20e3*time)) + {chipfeed}*v(chip)

* sampler devices
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
rchannel d s 1g
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
rchannel d s 1g
.ends
