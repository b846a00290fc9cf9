* change of the point's output from the nominal point's, per cent, or a failing 1e6
let error = 1e6
if $valid and abs(point) lt 1e8 and abs($nominal) lt 1e8 and $nominal gt 0
  let error = 100*(point/$nominal - 1)
end
