cd /work/main/build/signoff/fourel.sim.opamp_dc/spec/opamp_dc/ff_hot && stdbuf -oL ngspice -b /work/main/build/signoff/fourel.sim.opamp_dc/spec/opamp_dc/ff_hot/run.sp
