tia op-amp input noise at 20 khz
.include benches/tia_fixture.inc

* op-amp as a follower, in and fb tied to its output, so that rf and cf carry no noise
iin iin 0 dc 0
xt iin vt fb vmidt ibt vdd 0 tia_core
vin vt iin dc 0
vfb vt fb dc 0

* vmid reaches the input through a 0.16 hz filter, which keeps its own noise out of the figure
rq vmid vmidq 1meg
cq vmidq 0 1u
vnin vmidt vmidq dc 0 ac 1

.control
set num_threads=1

* operating point
op
let opok = abs(v(vt) - v(vmid)) lt 0.02 and abs(v(vmid) - 0.46*v(vdd)) lt 0.05
set opv = $&opok

* follower gain and input noise at 20 khz
noise v(vt) vnin dec 10 20k 40k 1
setplot previous
let out_noise = onoise_spectrum[0]
let in_noise = inoise_spectrum[0]
let gain_db = -1e3
if in_noise gt 0
  let gain_db = db(out_noise/in_noise)
end
let valid = abs(gain_db) lt 6 and abs(frequency[0] - 20e3) lt 1 and $opv
let en_nv = 1e6
if valid eq 1
  let en_nv = in_noise*1e9
end
print gain_db en_nv
.endc
.end
