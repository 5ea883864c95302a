* inductor2: lumped model of the kit's symmetric octagon spiral
* d is the inner diameter, as in the kit's PCell and LVS deck. lead is the length of
* the lead pair beyond the PCell's own 31 um, to the tank's devices.

.param rsh_tm1 = 0.018 rsh_tm2 = 0.011

.subckt inductor2 p m sub w=2u s=2.1u d=15.48u nr_r=1 lead=0 fskin=8g
.param outer = {d + 2*nr_r*w + 2*(nr_r - 1)*s}
.param average = {(outer + d)/2}
.param fill = {(outer - d)/(outer + d)}
.param lsheet = {4e-7*3.141592654*nr_r**2*average*1.07/2*(ln(2.29/fill) + 0.19*fill**2)}
.param lpair = {0.6e-6*(31u + lead)}

* trace lengths: turns on TopMetal2; crossovers, in-outline leads and lead pair on TopMetal1
.param top2 = {8*tan(3.141592654/8)*(nr_r*(outer - w) - nr_r*(nr_r - 1)*(w + s))}
.param top1 = {(nr_r - 1)*2*sqrt(2)*(w + s) + 2*(w + (nr_r - 1)*(w + s)) + 2*(31u + lead)}

.param eox = {4.1*8.854e-12}
.param esi = {11.9*8.854e-12}
.param rhosub = 0.5 hsub = 100u
.param area = {w*(top2 + top1)}
.param cox = {eox*w*(top2/11.23u + top1/6.43u)}
.param csub = {esi*area/2/hsub}
.param rsub = {rhosub*hsub/(area/2)}
.param cs = {max((nr_r - 1)*w*w*eox/2.8u, 1e-18)}

* Skin depth is taken at fskin in every analysis, since a resistance that follows hertz makes
* ngspice solve the operating point again at every AC point.
.param mu0 = {4e-7*3.141592654} tcr = 3.9m
.func rho(sheet, thick) {sheet*thick*(1 + tcr*(temper - 27))}
.func depth(sheet, thick) {sqrt(rho(sheet, thick)/(pi*fskin*mu0))}
.func trace(sheet, thick, length) {rho(sheet, thick)*length/(w*depth(sheet, thick)*(1 - exp(-thick/depth(sheet, thick))))}

L1 p 1 {lsheet + lpair}
R1 1 m r = {trace(rsh_tm2, 3u, top2) + trace(rsh_tm1, 2u, top1)}
CS p m {cs}
COXP p 2 {cox/2}
CSUBP 2 sub {csub}
RSUBP 2 sub {rsub}
COXM m 3 {cox/2}
CSUBM 3 sub {csub}
RSUBM 3 sub {rsub}
.ends inductor2
