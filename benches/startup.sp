skobal_ref start-up: three starts of the reference into its load

.param tramp=10u

* copy a, supply ramp with EN high
vena ensa 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rena ensa ena 1k
vdda vdda 0 dc {vdd} pwl(0 0 {tramp} {vdd})
xa vdda 0 irefa ena skobal_ref
vma irefa la 0
xla la la vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwa irefa 0 50f

* copy b, 5 us sleep
venb ensb 0 dc {vdd} pwl(0 0 {tramp} {vdd} 15u {vdd} 15.001u 0 20u 0 20.001u {vdd})
renb ensb enb 1k
vddb vddb 0 dc {vdd} pwl(0 0 {tramp} {vdd})
xb vddb 0 irefb enb skobal_ref
vmb irefb lb 0
xlb lb lb vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwb irefb 0 50f

* copy c, 20 ns and 50 ns EN-low pulses
venc ensc 0 dc {vdd} pwl(0 0 {tramp} {vdd} 15u {vdd} 15.001u 0 15.020u 0 15.021u {vdd}
+ 17u {vdd} 17.001u 0 17.050u 0 17.051u {vdd})
renc ensc enc 1k
vddc vddc 0 dc {vdd} pwl(0 0 {tramp} {vdd})
xc vddc 0 irefc enc skobal_ref
vmc irefc lc 0
xlc lc lc vddc vddc sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwc irefc 0 50f

.control
* warm operating point, EN high
op
let warm_a = -i(vma)
let warm_b = -i(vmb)
let warm_c = -i(vmc)
let vsup = v(vdda)
if (vsup lt 1.5) or (vsup gt 2.1)
  echo "ERROR: supply in the operating point is $&vsup V, not a corner's VDD"
  quit 1
end
if (warm_a lt 1e-6) or (warm_b lt 1e-6) or (warm_c lt 1e-6)
  echo "ERROR: the operating point with EN high found the reference off"
  quit 1
end

* transient from every node at 0 V
save vdda ena enb enc i(vma) i(vmb) i(vmc) i(vddb)
save @m.xa.xmpu8.msky130_fd_pr__pfet_01v8[id] @m.xa.xmsu.msky130_fd_pr__nfet_01v8[id]
save @m.xb.xmpu8.msky130_fd_pr__pfet_01v8[id] @m.xb.xmsu.msky130_fd_pr__nfet_01v8[id]
save @m.xc.xmpu8.msky130_fd_pr__pfet_01v8[id] @m.xc.xmsu.msky130_fd_pr__nfet_01v8[id]
tran 0.1n 22u 0 0.25n uic


let tt = time
let n = length(tt)
let tend = tt[n-1]
if tend lt 21.99e-6
  echo "ERROR: transient stopped at $&tend s"
  quit 1
end
let ia = -i(vma)
let ib = -i(vmb)
let ic = -i(vmc)
* final values, last 50 ns
let lastw = tt ge 21.95e-6
* sleep current of copy b
let ws = (tt gt 19e-6) * (tt lt 19.999e-6)
let isl = mean(-i(vddb) * ws) / mean(ws)
let fin_a = mean(ia * lastw) / mean(lastw)
let fin_b = mean(ib * lastw) / mean(lastw)
let fin_c = mean(ic * lastw) / mean(lastw)
if mean(lastw) * n lt 10
  echo "ERROR: too few samples in the last 50 ns"
  quit 1
end

* start-up current, last 50 ns
let su_a = mean((abs(@m.xa.xmpu8.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xa.xmsu.msky130_fd_pr__nfet_01v8[id])) * lastw) / mean(lastw)
let su_b = mean((abs(@m.xb.xmpu8.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xb.xmsu.msky130_fd_pr__nfet_01v8[id])) * lastw) / mean(lastw)
let su_c = mean((abs(@m.xc.xmpu8.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xc.xmsu.msky130_fd_pr__nfet_01v8[id])) * lastw) / mean(lastw)

* settling after each EN rise
let half = op1.vsup / 2
let ten_b = v(enb)
let ten_c = v(enc)
* EN rises at the pin, 1 s if none
let m = (tt gt 19.9e-6) * (tt lt 21e-6) * (ten_b gt half)
let tr_b = vecmin(tt * m + (1 - m))
let m = (tt gt 15.01e-6) * (tt lt 16e-6) * (ten_c gt half)
let tr_c1 = vecmin(tt * m + (1 - m))
let m = (tt gt 17.04e-6) * (tt lt 18e-6) * (ten_c gt half)
let tr_c2 = vecmin(tt * m + (1 - m))
if (tr_b gt 0.5) or (tr_c1 gt 0.5) or (tr_c2 gt 0.5)
  echo "ERROR: an EN rise was not found at the EN pin"
  quit 1
end
* EN-low pulses reach the cell
let m = (tt gt 15e-6) * (tt lt tr_c1) * (ten_c lt half)
let m2 = (tt gt 17e-6) * (tt lt tr_c2) * (ten_c lt half)
let m3 = (tt gt 15e-6) * (tt lt tr_b) * (ten_b lt half)
if (vecmax(m) lt 0.5) or (vecmax(m2) lt 0.5) or (vecmax(m3) lt 0.5)
  echo "ERROR: an EN-low pulse did not reach VDD/2 at the EN pin"
  quit 1
end
* final of the first c segment
let w1 = (tt gt 16.95e-6) * (tt lt 17e-6)
if mean(w1) * n lt 10
  echo "ERROR: too few samples before the second EN pulse"
  quit 1
end
let fin_c1 = mean(ic * w1) / mean(w1)

let live = (fin_a gt 1e-6) * (fin_b gt 1e-6) * (fin_c gt 1e-6) * (fin_c1 gt 1e-6)
if live gt 0.5
  let o = (tt gt tr_b) * (abs(ib - fin_b) gt 0.02 * fin_b)
  let ts_b = vecmax(tt * o) - tr_b
  let o = (tt gt tr_c1) * (tt lt 17e-6) * (abs(ic - fin_c1) gt 0.02 * fin_c1)
  let ts_c1 = vecmax(tt * o) - tr_c1
  let o = (tt gt tr_c2) * (abs(ic - fin_c) gt 0.02 * fin_c)
  let ts_c2 = vecmax(tt * o) - tr_c2
  * Every rise starts from an off reference, so IREF must be outside the band just after it.
  if (ts_b lt 0) or (ts_c1 lt 0) or (ts_c2 lt 0)
    echo "ERROR: IREF was inside its 2% band at an EN rise, so EN low did not turn it off"
    quit 1
  end
  * ramp end at 99.9% of VDDA
  let m = v(vdda) ge 0.999 * op1.vsup
  let t_sup = vecmin(tt * m + (1 - m))
  let o = (tt gt t_sup) * (abs(ia - fin_a) gt 0.02 * fin_a)
  let ts_a = vecmax(tt * o) - t_sup
  if ts_a lt 0
    let ts_a = 0
  end
end

* figures
let fmin = fin_a
if fin_b lt fmin
  let fmin = fin_b
end
if fin_c lt fmin
  let fmin = fin_c
end
let iref_ua = 1e6 * fmin
let ea = abs(fin_a - op1.warm_a) / op1.warm_a
let eb = abs(fin_b - op1.warm_b) / op1.warm_b
let ec = abs(fin_c - op1.warm_c) / op1.warm_c
let emax = ea
if eb gt emax
  let emax = eb
end
if ec gt emax
  let emax = ec
end
let iref_err_pct = 100 * emax
let pa = su_a / fin_a
let pb = su_b / fin_b
let pc = su_c / fin_c
let pmax = pa
if pb gt pmax
  let pmax = pb
end
if pc gt pmax
  let pmax = pc
end
let startup_pct = 100 * pmax
echo "iref_ua = $&iref_ua"
echo "iref_err_pct = $&iref_err_pct"
echo "startup_pct = $&startup_pct"
let i_sleep_na = 1e9 * isl
echo "i_sleep_na = $&i_sleep_na"
if live gt 0.5
  let tmax = ts_b
  if ts_c1 gt tmax
    let tmax = ts_c1
  end
  if ts_c2 gt tmax
    let tmax = ts_c2
  end
  let t_ref_ns = 1e9 * tmax
  let t_ramp_ns = 1e9 * ts_a
  echo "t_ref_ns = $&t_ref_ns"
  echo "t_ramp_ns = $&t_ramp_ns"
else
  echo "t_ref_ns and t_ramp_ns not measured: a copy ended with IREF below 1 uA"
end
.endc
.end
