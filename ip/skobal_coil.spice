* skobal_coil, skobal_coil_ct: lumped models of the front end's spiral coils, Q = 10 at 2.44 GHz.
* Hand-written.  Plain R, L, C, K with SI values: the lumped model of a coil, not kit devices.
* Checked with `python3 -m balun coilcheck --netlist ip/skobal_coil.spice` (ngspice .ac, SUB grounded).
*
* Series R: R = 2*pi*2.44e9*L/10, so the coil's own Q is 10 at 2.44 GHz (every spiral coil of
* the front end is a lumped model with that Q).
*
* Cox, from an area estimate.  The coil is taken as a square spiral of nt = 2 turns, track
* wt = 20 um, spacing st = 2 um, met5 strapped by met4 (met4 is the bottom plate).  Its average
* diameter AD follows from the L_dc formula used for the balun,
*     L = 9.375 mu0 N^2 AD^2 / (11 OD - 7 AD),  OD = AD + c,  c = N w + (N - 1) s,
* solved for AD:  AD = (4 L + sqrt(16 L^2 + 44 a L c)) / (2 a),  a = 9.375 mu0 N^2.
* Track area 4 N AD w and free-edge length 4 OD + 4 ID = 8 AD give
*     Cox = 8.42 aF/um^2 * 4 N AD w + 36.68 aF/um * 8 AD
* with met4's area and fringe capacitance to substrate from the kit's Magic tech file
* (libs.tech/magic/sky130A.tech, extract section, nominal variant: `defaultareacap allm4
* metal4 8.42`, `defaultperimeter allm4 metal4 36.68`).  Half of Cox sits at each end.
* The deck's metal_rc picks the wiring corner: 10.7 and 42.4 in the high variant (hrhc),
* 7.28 and 32.39 in the low one (lrlc).  R stays at Q = 10, which every corner keeps.
* For L = 1 nH this is AD = 150 um, a 1.2 mm track with a dc Q (strapped sheet 17.9 mOhm/sq)
* of 14.2 at 2.44 GHz, so Q = 10 leaves room for skin and substrate loss; at 0.5 nH the dc Q
* is 11.3 (both computed with the balun tool's formulas).
*
* Rsub, Csub (Yue-Wong pair under each end, in series with Cox to SUB):
*     Rsub = tau / Cox_end,  tau = 1.1986 ns = Rsub * Cox of the kit's own spiral inductor model
*     sky130_fd_pr__ind_05_220 (5358 ohm, 223.7 fF; ind_05_125 gives 1.31 ns), and
*     Csub = Cox_end * rho eps_si eps0 / tau with rho = 10 ohm cm assumed (the kit gives no bulk
*     resistivity): rho eps_si eps0 = 0.1 * 11.9 * 8.854e-12 = 1.0536e-11 s.
* This is the same substrate model as the balun tool's (doc/balun.md).

.subckt skobal_coil A B SUB L=1n
.param rser = {2*3.141592653589793*2.44e9*L/10}
.param nt = 2
.param wt = 20e-6
.param st = 2e-6
.param cw = {nt*wt + (nt-1)*st}
.param aw = {9.375*1.2566370614e-6*nt*nt}
.param ad = {(4*L + sqrt(16*L*L + 44*aw*L*cw)) / (2*aw)}
.param acap = {metal_rc > 0 ? 10.7e-6 : (metal_rc < 0 ? 7.28e-6 : 8.42e-6)}
.param fcap = {metal_rc > 0 ? 42.4e-12 : (metal_rc < 0 ? 32.39e-12 : 36.68e-12)}
.param coxe = {0.5*(acap*4*nt*ad*wt + fcap*8*ad)}
.param rsub = {1.1986e-9/coxe}
.param csub = {coxe*1.0536e-11/1.1986e-9}
L1 A n1 {L}
R1 n1 B {rser}
COXA A xa {coxe}
RSUBA xa SUB {rsub}
CSUBA xa SUB {csub}
COXB B xb {coxe}
RSUBB xb SUB {rsub}
CSUBB xb SUB {csub}
.ends skobal_coil

* Centre-tapped variant, for the LNA's source degeneration Ls: L per half, the halves coupled
* by K, Q = 10 per half (R per half = 2*pi*2.44e9*L/10).  In differential drive (A and B in
* antiphase, CT at AC ground) each side sees L (1 + K).
* K default 0.58: Greenhouse segment sums (the balun tool's inductance module) for a
* symmetric two-turn centre-tapped square spiral of 0.8 nH per half, wt = 20 um, st = 2 um,
* sized with the formula above for its whole inductance 2 L (1 + K) (AD 298 um, OD 340 um);
* the same sums give 0.50 at 0.4 nH and 0.64 at 1.6 nH per half.
* Cox from the whole coil's AD (the formula above with 2 L (1 + K)): a quarter at A, a quarter
* at B, half at CT.
.subckt skobal_coil_ct A B CT SUB L=0.8n K=0.58
.param rser = {2*3.141592653589793*2.44e9*L/10}
.param nt = 2
.param wt = 20e-6
.param st = 2e-6
.param cw = {nt*wt + (nt-1)*st}
.param aw = {9.375*1.2566370614e-6*nt*nt}
.param ltot = {2*L*(1+K)}
.param ad = {(4*ltot + sqrt(16*ltot*ltot + 44*aw*ltot*cw)) / (2*aw)}
.param acap = {metal_rc > 0 ? 10.7e-6 : (metal_rc < 0 ? 7.28e-6 : 8.42e-6)}
.param fcap = {metal_rc > 0 ? 42.4e-12 : (metal_rc < 0 ? 32.39e-12 : 36.68e-12)}
.param coxq = {0.25*(acap*4*nt*ad*wt + fcap*8*ad)}
.param rsubq = {1.1986e-9/coxq}
.param csubq = {coxq*1.0536e-11/1.1986e-9}
LA A na {L}
RA na CT {rser}
LB CT nb {L}
RB nb B {rser}
KAB LA LB {K}
COXA A xa {coxq}
RSUBA xa SUB {rsubq}
CSUBA xa SUB {csubq}
COXB B xb {coxq}
RSUBB xb SUB {rsubq}
CSUBB xb SUB {csubq}
COXC CT xc {2*coxq}
RSUBC xc SUB {rsubq/2}
CSUBC xc SUB {2*csubq}
.ends skobal_coil_ct
