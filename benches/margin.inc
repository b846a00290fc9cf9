* worst phase margin of loop gain t over every 0 dB crossing
* the phase is shifted by whole turns so that its first point lies within 180 degrees of zero
* a first point more than 90 degrees from zero is feedback of the wrong sign, and fails
* pm reads -1e3 and fc -1 when t never crosses 0 dB or its margin is not a number
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph = tph - 360*floor(tph[0]/360 + 0.5)
let freq = real(frequency)
let pm = -1e3
let fc = -1
let k = 0
let last = length(tdb) - 1
while k lt last
  let above = tdb[k] ge 0
  let next = tdb[k+1] ge 0
  if above ne next
    let frac = tdb[k]/(tdb[k] - tdb[k+1])
    let margin = 180 + tph[k] + frac*(tph[k+1] - tph[k])
    if fc lt 0 or margin lt pm
      let pm = margin
      let fc = freq[k]*(freq[k+1]/freq[k])^frac
    end
  end
  let k = k + 1
end
let start = abs(tph[0])
let valid = pm gt -1e3 and start le 90
if valid eq 0
  let pm = -1e3
  let fc = -1
end
