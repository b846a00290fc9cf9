cd /work/main/build/signoff/fourel.sim.bias_dc/spec/bias_dc/ff_hot && stdbuf -oL ngspice -b /work/main/build/signoff/fourel.sim.bias_dc/spec/bias_dc/ff_hot/run.sp
