skobal_opamp: open-loop gain, unity-gain phase margin, current and unity-gain step

.param lbig=1e9 cbig=1

* open-loop copy
* 1 GH and 1 F close the DC path only, so above 1 Hz OUT/(INP - INN) is the open-loop gain.
.subckt olcopy vdda out inp inn params: vcm=1.1 vout=0.7
ven en 0 {vdd}
ib vdda ibias 10u
vinp inp 0 dc {vcm} ac 1
xop vdda 0 inp inn out ibias en skobal_opamp
vsh fb out dc {vcm - vout}
lfb fb inn {lbig}
cfb inn 0 {cbig}
cg out 0 100f
rl out ol 2k
cl ol 0 6p
.ends olcopy

* five (common mode, output) points
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
vdd4 vdd4 0 {vdd}
vdd5 vdd5 0 {vdd}
x1 vdd1 out1 inp1 inn1 olcopy vcm=1.1 vout=0.7
x2 vdd2 out2 inp2 inn2 olcopy vcm=0.9 vout=0.3
x3 vdd3 out3 inp3 inn3 olcopy vcm=0.9 vout=1.1
x4 vdd4 out4 inp4 inn4 olcopy vcm=1.3 vout=0.3
x5 vdd5 out5 inp5 inn5 olcopy vcm=1.3 vout=1.1

* unity-gain follower
vdds vdds 0 {vdd}
vens ens 0 {vdd}
ibs vdds ibs 10u
vins sins 0 dc 0.9 pwl(0 0.9 1u 0.9 1.001u 1.1 3u 1.1 3.001u 0.9)
rins sins inps 1k
xs vdds 0 inps outs outs ibs ens skobal_opamp
cgs outs 0 100f
rls outs ols 2k
cls ols 0 6p

* disabled copy
vddz vddz 0 {vdd}
venz enz 0 0
ibz vddz ibz 0
vinz inz 0 1.1
xz vddz 0 inz inz outz ibz enz skobal_opamp
cgz outz 0 100f
rlz outz olz 2k
clz olz 0 6p

.control
op
let vsup = v(vdds)
if (vsup lt 1.5) or (vsup gt 2.1)
  echo "ERROR: supply in the operating point is $&vsup V, not a corner's VDD"
  quit 1
end
* open-loop copies at their output levels
let e1 = abs(v(out1) - 0.7)
let e2 = abs(v(out2) - 0.3)
let e3 = abs(v(out3) - 1.1)
let e4 = abs(v(out4) - 0.3)
let e5 = abs(v(out5) - 1.1)
if (e1 gt 0.01) or (e2 gt 0.01) or (e3 gt 0.01) or (e4 gt 0.01) or (e5 gt 0.01)
  echo "ERROR: an open-loop copy did not settle at its output level (errors $&e1 $&e2 $&e3 $&e4 $&e5 V)"
  quit 1
end
let ima = -i(vdd1)
foreach k 2 3 4 5
  let itmp = -i(vdd$k)
  if itmp gt ima
    let ima = itmp
  end
end
let i_opamp = ima + 10e-6
let i_off = -i(vddz)
let v_off = v(outz)

ac dec 40 1 10g
let nf = length(frequency)
let fmax = real(frequency[nf - 1])
let a0w = 1e30
let gbww = 1e30
let pmw = 1e30
foreach k 1 2 3 4 5
  let a = v(out$k) / (v(inp$k) - v(inn$k))
  let am = mag(a)
  let ap = cph(a) * 180 / pi
  let f = real(frequency)
  if (am[0] lt 1) or (am[nf - 1] gt 1)
    echo "ERROR: copy $k: |A| does not cross 1 between 1 Hz and 10 GHz"
    quit 1
  end
  if abs(ap[0]) gt 5
    echo "ERROR: copy $k: phase of A at 1 Hz is not near 0 (sign or DC path)"
    quit 1
  end
  * first point with |A| below 1
  let idx = vector(nf)
  let below = am lt 1
  let ib = vecmin(idx * below + nf * (1 - below))
  let ia = ib - 1
  let la = ln(am[$&ia])
  let lb = ln(am[$&ib])
  let fr = la / (la - lb)
  let fu = exp(ln(f[$&ia]) + fr * (ln(f[$&ib]) - ln(f[$&ia])))
  let pu = ap[$&ia] + fr * (ap[$&ib] - ap[$&ia])
  let a0 = 20 * log10(am[0])
  let pm = 180 + pu
  if a0 lt a0w
    let a0w = a0
  end
  if fu lt gbww
    let gbww = fu
  end
  if pm lt pmw
    let pmw = pm
  end
end

tran 0.05n 5u 0 0.1n
let tt = time
let n = length(tt)
if tt[n - 1] lt 4.99e-6
  echo "ERROR: transient stopped early"
  quit 1
end
let vo = v(outs)
let vi = v(inps)
* INP crossing 1.0 V: first sample past the midpoint after each edge
let m = (tt gt 0.99e-6) * (tt lt 2e-6) * (vi gt 1.0)
let tr = vecmin(tt * m + (1 - m))
let m = (tt gt 2.99e-6) * (tt lt 4e-6) * (vi lt 1.0)
let tf = vecmin(tt * m + (1 - m))
if (tr gt 0.5) or (tf gt 0.5)
  echo "ERROR: an input step was not found"
  quit 1
end
let w1 = (tt gt 2.95e-6) * (tt lt 3e-6)
let w2 = (tt gt 4.95e-6)
if (mean(w1) * n lt 10) or (mean(w2) * n lt 10)
  echo "ERROR: too few samples in a final window"
  quit 1
end
let f1 = mean(vo * w1) / mean(w1)
let f2 = mean(vo * w2) / mean(w2)
let w0 = (tt gt 0.95e-6) * (tt lt 1e-6)
let f0 = mean(vo * w0) / mean(w0)
let step1 = f1 - f0
let step2 = f1 - f2
if (step1 lt 0.15) or (step2 lt 0.15)
  echo "ERROR: the follower did not follow the 0.2 V step ($&step1 V, $&step2 V)"
  quit 1
end
let o = (tt gt tr) * (tt lt 3e-6) * (abs(vo - f1) gt 0.02 * step1)
let ts1 = vecmax(tt * o) - tr
let o = (tt gt tf) * (abs(vo - f2) gt 0.02 * step2)
let ts2 = vecmax(tt * o) - tf
if (ts1 lt 0) or (ts2 lt 0)
  echo "ERROR: OUT was already within 2% of its final value at a step"
  quit 1
end
let tsw = ts1
if ts2 gt tsw
  let tsw = ts2
end

let a0_db = ac1.a0w
let gbw_mhz = ac1.gbww / 1e6
let pm_deg = ac1.pmw
let i_opamp_ua = 1e6 * op1.i_opamp
let t_settle_ns = 1e9 * tsw
let i_off_na = 1e9 * op1.i_off
let vout_off_mv = 1e3 * op1.v_off
echo "a0_db = $&a0_db"
echo "gbw_mhz = $&gbw_mhz"
echo "pm_deg = $&pm_deg"
echo "i_opamp_ua = $&i_opamp_ua"
echo "t_settle_ns = $&t_settle_ns"
echo "i_off_na = $&i_off_na"
echo "vout_off_mv = $&vout_off_mv"
.endc
.end
