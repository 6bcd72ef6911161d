.subckt skobal_coil A B SUB L=1n
* series R for Q = 10 at 2.44 GHz
.param rser = {2*3.141592653589793*2.44e9*L/10}

* spiral size from L
.param nt = 2
.param wt = 20e-6
.param st = 2e-6
.param cw = {nt*wt + (nt-1)*st}
.param aw = {9.375*1.2566370614e-6*nt*nt}
.param ad = {(4*L + sqrt(16*L*L + 44*aw*L*cw)) / (2*aw)}

* oxide and substrate per end
.param acap = {metal_rc > 0 ? 10.7e-6 : (metal_rc < 0 ? 7.28e-6 : 8.42e-6)}
.param fcap = {metal_rc > 0 ? 42.4e-12 : (metal_rc < 0 ? 32.39e-12 : 36.68e-12)}
.param coxe = {0.5*(acap*4*nt*ad*wt + fcap*8*ad)}
.param rsub = {1.1986e-9/coxe} $ tau of the kit's ind_05_220
.param csub = {coxe*1.0536e-11/1.1986e-9} $ 10 ohm cm assumed, the kit gives no bulk resistivity

L1 A n1 {L}
R1 n1 B {rser}
COXA A xa {coxe}
RSUBA xa SUB {rsub}
CSUBA xa SUB {csub}
COXB B xb {coxe}
RSUBB xb SUB {rsub}
CSUBB xb SUB {csub}
.ends skobal_coil

* K = 0.58 is the Greenhouse sum for a two-turn centre-tapped spiral of 0.8 nH per half.
.subckt skobal_coil_ct A B CT SUB L=0.8n K=0.58
* series R for Q = 10 per half
.param rser = {2*3.141592653589793*2.44e9*L/10}

* spiral size from the whole L
.param nt = 2
.param wt = 20e-6
.param st = 2e-6
.param cw = {nt*wt + (nt-1)*st}
.param aw = {9.375*1.2566370614e-6*nt*nt}
.param ltot = {2*L*(1+K)}
.param ad = {(4*ltot + sqrt(16*ltot*ltot + 44*aw*ltot*cw)) / (2*aw)}

* oxide and substrate, half at CT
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
