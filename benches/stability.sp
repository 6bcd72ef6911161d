skobal stability bench: two-port of RFIN against the differential output, and the output common mode, with bond wires on every supply
.include ../ip/skobal_balun.spice
.include ../ip/skobal_coil.spice
.include ../ip/skobal_opamp.spice
.include ../ip/skobal_core.spice
.include ../ip/skobal_ref.spice
.include ../ip/skobal_afe.spice

.param low_gain = 0 low_power = 0

* front end behind 1 nH + 0.3 ohm wires, mixer loads on the chip's ground
.subckt wired RFIN OUTP OUTN VSSC
Vdda vdda_p 0 {vdd}
Vddrf vddrf_p 0 {vdd}
Lda vdda_p vdda_w 1n
Rda vdda_w vdda 0.3
Ldrf vddrf_p vddrf_w 1n
Rdrf vddrf_w vddrf 0.3
Lss 0 vss_w 1n
Rss vss_w VSSC 0.3
Ven en_s 0 {vdd}
Ren en_s en 1k
Vlg lg_s 0 {low_gain*vdd}
Rlg lg_s lg 1k
Vlp lp_s 0 {low_power*vdd}
Rlp lp_s lp 1k
X1 RFIN OUTP OUTN vdda vddrf VSSC en en en lg lp skobal_afe
Clp OUTP VSSC 200f
Cln OUTN VSSC 200f
.ends wired

* port 1 driven, port 2 open
Xa a_rfin a_outp a_outn a_vss wired
Ia 0 a_rfin dc 0 ac 1

* port 2 driven, port 1 open
Xb b_rfin b_outp b_outn b_vss wired
Ib b_outn b_outp dc 0 ac 1

* outputs driven together, antenna in place
Xc c_rfin c_outp c_outn c_vss wired
Rc c_rfin 0 50
Icp c_vss c_outp dc 0 ac 0.5
Icn c_vss c_outn dc 0 ac 0.5

* KLU: the figures of the default solver to five digits on the rc netlist at tt and ss_hot.
* rshunt: 1 Tohm from every node to ground, a few pA at 1.98 V. Without it the operating point of
* three rc copies failed gmin and source stepping at ss_cold in one extraction of the layout.
.option klu rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
ac dec 100 0.1e9 20e9
wrdata stability.txt v(a_rfin) v(a_outp) v(a_outn) v(b_rfin) v(b_outp) v(b_outn) v(c_outp) v(c_outn) v(c_vss)
.endc
.end
