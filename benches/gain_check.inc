* gain in V/nA within 6 dB of the nominal 1.273 mV/nA
let gain_ok = gain gt 1.273e-3/1.9953 and gain lt 1.273e-3*1.9953
if gain_ok = 0
  echo "gain outside 6 dB of nominal"
end
