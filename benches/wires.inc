* wiring estimate of the channel, 0.1 fF per um of route
* A node written xdut.net joins that net inside the channel when ngspice flattens it.
* A misspelt node would hang free and change nothing, so tests/test_wires.py resolves every one.

* nets between blocks
cw_vt xdut.vt 0 20f
cw_vb xdut.vb 0 30f
cw_vinv xdut.vinv 0 10f
cw_vd xdut.vd 0 20f
cw_out out 0 20f
cw_clk clk 0 40f

* vmid and bias lines along the row, from the bias block at one end
cw_vmid vmid 0 100f
cw_ibt xdut.ibt 0 15f
cw_ibb xdut.ibb 0 35f
cw_ibd xdut.ibd 0 55f
cw_ibl xdut.ibl 0 75f

* long nets inside blocks
cw_vmidr xdut.xbias.vmidr 0 20f
cw_bpf_na xdut.xbpf.na 0 30f
cw_bpf_inn xdut.xbpf.inn 0 30f
cw_dem_inn xdut.xdem.inn 0 10f
cw_lpf_na xdut.xlpf.na 0 40f
cw_lpf_inn xdut.xlpf.inn 0 30f
