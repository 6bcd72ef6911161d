skobal por_trip bench: trip of each supply detector on one slow ramp
.param tfast=5u tslow=200u vknee=1.2

* supplies
Vsup sup 0 pwl(0 0 {tfast} {vknee} {tfast+tslow} {vdd})
Rd sup vddd 10
Ra sup vdda 10
Rrf sup vddrf 10

* three detectors and their nand
Xpor vddd vdda vddrf 0 por skobal_por
Cpor por 0 20f

.control
save v(sup) v(vddd) v(por) v(xpor.gdd) v(xpor.gda) v(xpor.gdrf) i(vsup)
tran 10n 210u 0 50n uic

let tt = time
let n = length(tt)
if tt[n - 1] lt 209.9e-6
  echo "ERROR: transient stopped early"
  quit 1
end
let vs = v(vddd)
let idx = vector(n)
let vtop = vs[n - 1]
if (vtop lt 1.5) or (vtop gt 2.1)
  echo "ERROR: final supply $&vtop V is not a corner's VDD"
  quit 1
end

* trip: supply where GOOD first crosses half the supply, above 1 V
let trip_min = 10
let trip_max = 0
foreach good gdd gda gdrf
  let vg = v(xpor.$good)
  let up = (vg ge 0.5 * vs) * (vs ge 1.0)
  if vecmax(up) lt 0.5
    echo "ERROR: detector $good never tripped"
    quit 1
  end
  let k = vecmin(idx * up + n * (1 - up))
  let trip = vs[$&k]
  echo "trip_$good = $&trip"
  let low = (idx gt k) * (vg lt 0.5 * vs)
  if vecmax(low) gt 0.5
    echo "ERROR: detector $good fell back after its trip"
    quit 1
  end
  if trip lt trip_min
    let trip_min = trip
  end
  if trip gt trip_max
    let trip_max = trip
  end
end

* release of the nand with every detector good
let rel = (v(por) lt 0.5 * vs) * (vs ge 1.0)
if vecmax(rel) lt 0.5
  echo "ERROR: POR never released"
  quit 1
end
let k = vecmin(idx * rel + n * (1 - rel))
let release_v = vs[$&k]

* current of the three detectors while they watch, 1.40 V to 1.45 V
let watch = (vs ge 1.40) * (vs le 1.45)
if mean(watch) * n lt 10
  echo "ERROR: too few samples from 1.40 V to 1.45 V"
  quit 1
end
let i_watch_ua = -1e6 * mean(i(vsup) * watch) / mean(watch)

let trip_v = trip_min
let trip_hi_v = trip_max
echo "trip_v = $&trip_v"
echo "trip_hi_v = $&trip_hi_v"
echo "release_v = $&release_v"
echo "i_watch_ua = $&i_watch_ua"
.endc
.end
