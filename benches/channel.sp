channel demodulating 100 nA peak
.include benches/fourel_fixture.inc

.control
set num_threads=1
save v(out) v(vmid) v(vdd) i(vdd)

* operating point sanity
op
let op_ok = abs(v(vmid) - 0.46*v(vdd)) lt 0.05 and abs(v(out) - v(vmid)) lt 0.1
set opv = $&op_ok

* settled output averaged over forty whole periods
tran 20n 5m 0 100n
let vdiff = v(out) - v(vmid)
meas tran vout avg vdiff from=3m to=5m
meas tran idd avg i(vdd) from=3m to=5m

let dc_out_mv = vout*1e3
let dc_error_db = -100
if vout > 0
  let dc_error_db = 20*log10(vout/0.1273)
end
let idd_ua = -idd*1e6
if $opv = 0
  echo "operating point not converged to the expected state"
  let dc_error_db = -100
  let idd_ua = 1e6
end
echo "dc_error_db = $&dc_error_db"
echo "dc_out_mv = $&dc_out_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
