skobal_por: power-on reset on ramps of the three supplies, in several orders

.param t0=10u tf=1u ts=1m tl=1.1m
.param vd={vdd}

.subckt porcopy pd pa prf por d a rf
rd pd d 10
ra pa a 10
rrf prf rf 10
xp d a rf 0 por skobal_por
.ends porcopy

* c1, all together, 1 us
vd1 d1 0 pwl(0 0 {t0} 0 {t0+tf} {vd})
va1 a1 0 pwl(0 0 {t0} 0 {t0+tf} {vd})
vr1 r1 0 pwl(0 0 {t0} 0 {t0+tf} {vd})
x1 d1 a1 r1 por1 dd1 da1 drf1 porcopy

* c2, all together, 1 ms
vd2 d2 0 pwl(0 0 {t0} 0 {t0+ts} {vd})
va2 a2 0 pwl(0 0 {t0} 0 {t0+ts} {vd})
vr2 r2 0 pwl(0 0 {t0} 0 {t0+ts} {vd})
x2 d2 a2 r2 por2 dd2 da2 drf2 porcopy

* c3, VDDD first, 1 us
vd3 d3 0 pwl(0 0 {t0} 0 {t0+tf} {vd})
va3 a3 0 pwl(0 0 100u 0 101u {vd})
vr3 r3 0 pwl(0 0 100u 0 101u {vd})
x3 d3 a3 r3 por3 dd3 da3 drf3 porcopy

* c4, VDDD first, 1 ms
vd4 d4 0 pwl(0 0 {t0} 0 {t0+ts} {vd})
va4 a4 0 pwl(0 0 {tl} 0 {tl+ts} {vd})
vr4 r4 0 pwl(0 0 {tl} 0 {tl+ts} {vd})
x4 d4 a4 r4 por4 dd4 da4 drf4 porcopy

* c5, VDDA and VDDRF first, 1 ms
vd5 d5 0 pwl(0 0 {tl} 0 {tl+ts} {vd})
va5 a5 0 pwl(0 0 {t0} 0 {t0+ts} {vd})
vr5 r5 0 pwl(0 0 {t0} 0 {t0+ts} {vd})
x5 d5 a5 r5 por5 dd5 da5 drf5 porcopy

* c6, VDDRF last, 1 ms
vd6 d6 0 pwl(0 0 {t0} 0 {t0+tf} {vd})
va6 a6 0 pwl(0 0 {t0} 0 {t0+tf} {vd})
vr6 r6 0 pwl(0 0 {tl} 0 {tl+ts} {vd})
x6 d6 a6 r6 por6 dd6 da6 drf6 porcopy

.control
* c1 gets its own 40 us run on a 2 ns step, because its ramp crosses 1.0 V to 1.3 V in 170 ns.
foreach pass 1 2
  if $pass eq 1
    tran 2n 40u 0 2n uic
    let tstop = 40e-6
    let tquiet = 30e-6
    let ok = 1
    let trip_lo = 10
    let trip_hi = 0
    let tpor = 0
  else
    * a 200 ns step limit on the 1 ms ramps gave the trip points of a 50 ns one to 0.1 mV
    tran 10n 2.3m 0 200n uic
    let tstop = 2.3e-3
    let tquiet = 2.2e-3
    let ok = tran1.ok
    let trip_lo = tran1.trip_lo
    let trip_hi = tran1.trip_hi
    let tpor = tran1.tpor
  end
  let tt = time
  let n = length(tt)
  if tt[n - 1] lt 0.9999 * tstop
    echo "ERROR: transient $pass stopped early"
    quit 1
  end
  let vsup = v(dd1)[n - 1]
  if (vsup lt 1.5) or (vsup gt 2.1)
    echo "ERROR: final supply $&vsup V is not a corner's VDD"
    quit 1
  end
  let idx = vector(n)
  let lastw = tt ge tquiet
  if mean(lastw) * n lt 10
    echo "ERROR: transient $pass: too few samples after the release deadline"
    quit 1
  end
  foreach k 1 2 3 4 5 6
    if (($pass eq 1) and ($k eq 1)) or (($pass eq 2) and ($k ne 1))
      let vdd_k = v(dd$k)
      let vpo = v(por$k)
      let smin = v(dd$k)
      let va_k = v(da$k)
      let vr_k = v(drf$k)
      let lowa = va_k lt smin
      let smin = lowa * va_k + (1 - lowa) * smin
      let lowr = vr_k lt smin
      let smin = lowr * vr_k + (1 - lowr) * smin
      * held: POR >= 0.8 VDDD wherever VDDD >= 1.0 V and the lowest supply is below 1.3 V
      let judged = (vdd_k ge 1.0) * (smin lt 1.3)
      if mean(judged) * n lt 10
        echo "ERROR: case $k: too few samples with VDDD >= 1.0 V and a supply below 1.3 V"
        quit 1
      end
      let bad = judged * (vpo lt 0.8 * vdd_k)
      if vecmax(bad) gt 0.5
        let ok = 0
        echo "case $k: POR low while a supply was below 1.3 V"
      end
      * release: the sample after the last one with POR >= VDDD/2 and VDDD >= 1.0 V
      let hi = (vpo ge 0.5 * vdd_k) * (vdd_k ge 1.0)
      if vecmax(hi) lt 0.5
        echo "ERROR: case $k: POR never high with VDDD >= 1.0 V"
        quit 1
      end
      let ir = vecmax(idx * hi) + 1
      let trel = tt[$&ir]
      if trel gt tquiet
        let ok = 0
        echo "case $k: POR not released by the deadline"
      else
        let sr = smin[$&ir]
        if sr lt trip_lo
          let trip_lo = sr
        end
        if (sr gt trip_hi) and (($k eq 2) or ($k eq 4) or ($k eq 5))
          let trip_hi = sr
        end
        if $k eq 1
          let tpor = trel - 11e-6
        end
      end
      let late = lastw * (vpo gt 0.1 * vdd_k)
      if vecmax(late) gt 0.5
        let ok = 0
        echo "case $k: POR above 0.1 VDDD after the deadline"
      end
    end
  end
end
let itot = -(i(vd2) + i(va2) + i(vr2))
let i_por = mean(itot * lastw) / mean(lastw)

let por_ok = ok
echo "por_ok = $&por_ok"
if (trip_lo lt 9) and (trip_hi gt 0)
  let por_trip_v = trip_lo
  let por_trip_hi_v = trip_hi
  echo "por_trip_v = $&por_trip_v"
  echo "por_trip_hi_v = $&por_trip_hi_v"
else
  echo "por_trip_v not measured: a case was not released"
end
if ok gt 0.5
  let t_por_us = 1e6 * tpor
  echo "t_por_us = $&t_por_us"
end
let i_por_ua = 1e6 * i_por
echo "i_por_ua = $&i_por_ua"
.endc
.end
