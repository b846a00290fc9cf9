* stand-in bias: the ibt sink carries 10 uA times v(vbn)/0.6
* vbn follows a second-order step to 0.6 V (natural frequency f0, damping zeta) once the supply
* passes 0.8 vdd and, in each transient, after its own start time
* with startup=0 the core only holds itself on, so it stays off from the zero-current state
* st falls from vdd to st_on as vbn rises, and the sink current rings by ring (a share of it,
* peak) at fring until ringstop
.param f0=232k zeta=1 startup=1 alive=1 heldstart=0 faststart=0 slowstart=0
.param st_on=20m ring=0 fring=13meg ringstop=1
.param cst=1n lind={1/((6.283185307*f0)^2*cst)} rdamp={2*zeta*sqrt(lind/cst)}
.param start={held > 0.5 ? heldstart : (tramp > 1e-4 ? slowstart : faststart)}

.subckt bias vdd vss vmid vmidfb ibt ibb ibd ibl
xcore vdd vss vmid ibt core
rb ibb vss 1meg
rd ibd vss 1meg
rl ibl vss 1meg
.ends bias

.subckt core vdd vss vmid ibt
rbp vbp vdd 1meg
rmid vdd vmid 1meg
rmidl vmid vss 1meg
bgo go vss v = {alive}*0.6*((time > 0 && time < {start}) ? 0 : 1)
+ /(1 + exp(-(v(vdd) - 0.8*{vdd})/0.01))
+ *({startup} + (1 - {startup})/(1 + exp(-(v(vbn) - 0.3)/0.02)))
rdamp go ls {rdamp}
lind ls vbn {lind}
cst vbn vss {cst}
bsink ibt vss i = 10u*v(vbn)/0.6*(1 + {ring}*sin(6.283185307*{fring}*time)*(time < {ringstop} ? 1 : 0))
bst st vss v = {st_on} + (v(vdd) - {st_on})*(1 - min(max(v(vbn)/0.6, 0), 1))
.ends core
