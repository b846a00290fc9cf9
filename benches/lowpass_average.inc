* settled output above vmid, predicted from the low-pass input and summing node
* The low-pass needs milliseconds to settle, but it is linear and its summing node draws no dc current,
* so its settled output is 3 times the mean of the summing node less 2 times the mean of vd (its feedback
* resistor is twice its input resistor), both against vmid. Those means settle with the faster stages
* ahead of it and are taken over two whole chopper periods after the first. Fast steps on vmid upset the
* balance by a few per cent, so vmid_kick judges only a settled output.
let lowpass_in = v(xdut.vd) - v(vmid)
let lowpass_sum = v(xdut.xlpf.inn) - v(vmid)
let mean_in = 1e9
let mean_sum = 1e9
meas tran mean_in avg lowpass_in from=100u to=300u
meas tran mean_sum avg lowpass_sum from=100u to=300u
let predicted = -2*mean_in + 3*mean_sum
if abs(mean_in) gt 1e8 or abs(mean_sum) gt 1e8
  let predicted = 1e9
end
