skobal ref_start bench: the reference started from 0 V and after a short sleep, transient
.param tramp=10u

* copy a: supply and EN ramp from 0 V
Vena ensa 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Rena ensa ena 1k
Vdda vdda 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Xa vdda 0 irefa ena skobal_ref
Vma irefa la 0
XLa la la vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwa irefa 0 50f

* copy c: as a, then EN low for 20 ns
Venc ensc 0 dc {vdd} pwl(0 0 {tramp} {vdd} 11u {vdd} 11.001u 0 11.020u 0 11.021u {vdd})
Renc ensc enc 1k
Vddc vddc 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Xc vddc 0 irefc enc skobal_ref
Vmc irefc lc 0
XLc lc lc vddc vddc sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwc irefc 0 50f

.control
* warm operating point, EN high
op
let warm_a = -i(vma)
let warm_c = -i(vmc)
if (warm_a lt 1e-6) or (warm_c lt 1e-6)
  echo "ERROR: the operating point with EN high found the reference off"
  quit 1
end

* start from every node at 0 V
save v(vdda) v(enc) i(vma) i(vmc)
tran 1n 13u 0 2n uic
let tt = time
let n = length(tt)
if tt[n - 1] lt 12.99e-6
  echo "ERROR: transient stopped early"
  quit 1
end

* the pulse must reach the cell
let low = (tt gt 11e-6) * (tt lt 11.03e-6) * (v(enc) lt 0.5 * v(vdda))
if vecmax(low) lt 0.5
  echo "ERROR: the EN-low pulse did not reach VDD/2 at the EN pin"
  quit 1
end

* final: mean of the last 200 ns
let lastw = tt ge 12.8e-6
if mean(lastw) * n lt 10
  echo "ERROR: too few samples in the last 200 ns"
  quit 1
end
let fin_a = mean(-i(vma) * lastw) / mean(lastw)
let fin_c = mean(-i(vmc) * lastw) / mean(lastw)

let fmin = fin_a
if fin_c lt fmin
  let fmin = fin_c
end
let ea = abs(fin_a - op1.warm_a) / op1.warm_a
let ec = abs(fin_c - op1.warm_c) / op1.warm_c
let emax = ea
if ec gt emax
  let emax = ec
end
let iref_ua = 1e6 * fmin
let iref_err_pct = 100 * emax
echo "iref_ua = $&iref_ua"
echo "iref_err_pct = $&iref_err_pct"
.endc
.end
