cd /work/main/build/signoff/fourel.sim.bpf_ac/spec/bpf_ac/tt && stdbuf -oL ngspice -b /work/main/build/signoff/fourel.sim.bpf_ac/spec/bpf_ac/tt/run.sp
