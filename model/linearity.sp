model transistor linearity
* the model's records add the corner's header and cell netlist ahead of this text
.include benches/fourel_fixture.inc

.control
set num_threads=1
save v(out) v(vmid) v(vdd) v(xdut.vd) v(xdut.xlpf.inn)

* operating point, dark
alterparam ipk=0
reset
op
let op_ok = abs(v(vmid) - 0.46*v(vdd)) lt 0.05 and abs(v(out) - v(vmid)) lt 0.1
set opv = $&op_ok

* output at each peak photocurrent in nA, predicted by the low-pass from 0.3 ms runs
foreach level 0 10 20 50 100 200 300 400 500
  alterparam ipk = {$level}n
  reset
  tran 20n 300u 0 100n
  .include benches/lowpass_average.inc
  let level_mv = predicted*1e3
  echo "out{$level}na_mv = $&level_mv"
  if $level = 0
    set dark = $&predicted
  end
end

* the prediction held against a settled run at 100 nA, and the gain window
.include benches/lowpass_gain.inc
let valid = $lit_ok and $opv
echo "valid = $&valid"
echo "lowpass_error_pct = $lowpass_pct"
echo "model linearity done"
.endc
.end
