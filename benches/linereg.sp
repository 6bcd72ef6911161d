skobal linereg bench: LNA current against the supply, .dc, for the power-on reset's trip
.include ../ip/skobal_balun.spice
.include ../ip/skobal_coil.spice
.include ../ip/skobal_opamp.spice
.include ../ip/skobal_core.spice
.include ../ip/skobal_ref.spice
.include ../ip/skobal_afe.spice

* one swept source for all three supplies
Vsup sup 0 {vdd}
Rsa sup vdda 0.1
Rsrf sup vddrf_s 0.1
Vmrf vddrf_s vddrf 0
Ren sup en 1k
.param low_gain = 0 low_power = 0
Rlg lg_s lg 1k
Vlg lg_s 0 {low_gain*vdd}
Rlp lp_s lp 1k
Vlp lp_s 0 {low_power*vdd}

* front end and loads
Rs rfin 0 50
X1 rfin outp outn vdda vddrf 0 en en en lg lp skobal_afe
Clp outp 0 200f
Cln outn 0 200f

.control
op
let vd = v(sup)
if (vd lt 1.5) or (vd gt 2.1)
  echo "ERROR: supply $&vd V is not a corner's VDD"
  quit 1
end
set vdsw = $&vd
dc Vsup 1.00 $vdsw 0.005
let v = v(sup)
let il = i(vmrf)
let n = length(v)
let vtop = v[n - 1]
if abs(vtop - $vdsw) gt 1e-3
  echo "ERROR: the sweep ended at $&vtop V, not at $vdsw V"
  quit 1
end
let ifull = il[n - 1]
if ifull lt 1e-3
  echo "ERROR: LNA current $&ifull A at the full supply: dead bias"
  quit 1
end
let outb = abs(il - ifull) gt (0.02 * ifull)
if outb[0] lt 0.5
  echo "ERROR: the LNA current is within 2% already at 1.00 V: the sweep does not reach low enough"
  quit 1
end

* lowest supply of the 2% band
let k = n - 1
while outb[k] lt 0.5
  let k = k - 1
end
let v_lna_2pct_v = v[k + 1]
let i_lna_full_ma = 1e3 * ifull
echo "i_lna_full_ma = $&i_lna_full_ma"
echo "v_lna_2pct_v = $&v_lna_2pct_v"
.endc
.end
