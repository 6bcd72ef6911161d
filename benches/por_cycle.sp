skobal_por: power-on reset on the second ramp, after all three supplies have been off

.param t0=10u tf=1u
.param vd={vdd}

.subckt cycled s por
rd s d 10
ra s a 10
rrf s rf 10
xp d a rf 0 por skobal_por
.ends cycled

* supplies up together in 1 us at t0, down, off, up again
* c1: 2 us on, down in 1 us, 20 us off, up in 1 us
v1 s1 0 pwl(0 0 {t0} 0 {t0+tf} {vd} 13u {vd} 14u 0 34u 0 35u {vd})
x1 s1 por1 cycled

* c2: 10 us on, down in 100 us, 200 us off, up in 20 us
v2 s2 0 pwl(0 0 {t0} 0 {t0+tf} {vd} 20u {vd} 120u 0 320u 0 340u {vd})
x2 s2 por2 cycled

* c3: 10 us on, down in 1 us, 2 ms off, up in 20 us
v3 s3 0 pwl(0 0 {t0} 0 {t0+tf} {vd} 20u {vd} 21u 0 2021u 0 2041u {vd})
x3 s3 por3 cycled

* c4: 10 us on, down in 1 ms, 20 us off, up in 20 us
v4 s4 0 pwl(0 0 {t0} 0 {t0+tf} {vd} 20u {vd} 1020u 0 1040u 0 1060u {vd})
x4 s4 por4 cycled

.control
* c1's second ramp crosses 1.0 V to 1.3 V in 170 ns, so it is judged on its own run with a 2 ns step.
foreach pass 1 2
  if $pass eq 1
    tran 2n 56u 0 2n uic
    let tstop = 56e-6
    let ok = 1
  else
    tran 10n 2.2m 0 200n uic
    let tstop = 2.2e-3
    let ok = tran1.ok
  end
  let tt = time
  let n = length(tt)
  if tt[n - 1] lt 0.9999 * tstop
    echo "ERROR: transient $pass stopped early"
    quit 1
  end
  foreach k 1 2 3 4
    if (($pass eq 1) and ($k eq 1)) or (($pass eq 2) and ($k ne 1))
      * second ramp's start, and the release deadline 19 us after its end
      if $k eq 1
        let t2 = 34e-6
        let tq = 54e-6
      end
      if $k eq 2
        let t2 = 320e-6
        let tq = 359e-6
      end
      if $k eq 3
        let t2 = 2021e-6
        let tq = 2060e-6
      end
      if $k eq 4
        let t2 = 1040e-6
        let tq = 1079e-6
      end
      let vs = v(s$k)
      let vpo = v(por$k)
      let vtop = vs[n - 1]
      if (vtop lt 1.5) or (vtop gt 2.1)
        echo "ERROR: case $k: final supply $&vtop V is not a corner's VDD"
        quit 1
      end
      let off = (tt lt t2) * (vs gt 0.01)
      if vecmax(off * (tt gt t2 - 1e-6)) gt 0.5
        echo "ERROR: case $k: the supply is not at 0 V before its second ramp"
        quit 1
      end
      * held: POR >= 0.8 of the supply from 1.0 V to 1.3 V on the second ramp
      let judged = (tt ge t2) * (vs ge 1.0) * (vs lt 1.3)
      if mean(judged) * n lt 10
        echo "ERROR: case $k: too few samples from 1.0 V to 1.3 V on the second ramp"
        quit 1
      end
      let bad = judged * (vpo lt 0.8 * vs)
      if vecmax(bad) gt 0.5
        let ok = 0
        echo "case $k: POR low on the second ramp with the supplies under 1.3 V"
      end
      let lastw = tt ge tq
      if mean(lastw) * n lt 10
        echo "ERROR: case $k: too few samples after the release deadline"
        quit 1
      end
      let late = lastw * (vpo gt 0.1 * vs)
      if vecmax(late) gt 0.5
        let ok = 0
        echo "case $k: POR not released by the deadline"
      end
    end
  end
end

let rearm_ok = ok
echo "rearm_ok = $&rearm_ok"
.endc
.end
