* inductor2: lumped model of the kit's symmetric octagon spiral
* d is the inner diameter, as in the kit's PCell and LVS deck. lead is the length of
* the lead pair beyond the PCell's own 31 um, to the tank's devices. gap is the space
* between the two leads, which the PCell draws s apart (gap = 0).

.param rsh_tm1 = 0.018 rsh_tm2 = 0.011

.subckt inductor2 p m sub w=2u s=2.1u d=15.48u nr_r=1 lead=0 fskin=8g gap=0
.param pi = 3.141592654
.param mu0 = {4e-7*pi}
.param eox = {4.1*8.854e-12}
.param esi = {11.9*8.854e-12}

* fitted by models/fit.tcl to the kit vendor's measured octagon
.param c1 = 0.963
.param crowding = 142.8
.param corner = 2.869
.param hsub = 61.52u

.param outer = {d + 2*nr_r*w + 2*(nr_r - 1)*s}
.param average = {(outer + d)/2}
.param fill = {(outer - d)/(outer + d)}
.param lsheet = {c1*mu0*nr_r**2*average/2*(ln(2.29/fill) + 0.19*fill**2)}
.param leadgap = {gap > 0 ? gap : s}
.param lpair = {mu0/pi*ln((w + leadgap)/(0.2235*(w + 2u)))*(31u + lead)}

* centre-line lengths: turns on TopMetal2; crossovers, leads and lead pair on TopMetal1
.param octagons = {8*tan(pi/8)*(nr_r*(outer - w) - nr_r*(nr_r - 1)*(w + s))}
.param crossover = {(nr_r - 1)*(sqrt(2)*(w + s) + w + tan(pi/8)*(w + 2*s))}
.param top1 = {crossover + 2*((nr_r - 1)*(w + s) + w/2) + 2*(31u + lead)}
.param top2 = {octagons - (w + leadgap) + (nr_r - 1)*2*(sqrt(2) - 1)*(w + s) - crossover}
.param vias = {floor((w + 0.06u)/1.96u)**2}

* TopVia2 follows the corner with the sheets, as in the kit's Magic extraction styles:
* 0.5, 1.1 and 2.2 ohm a via at 7, 11 and 15 mohm/sq of TopMetal2
.param rtv2 = {rsh_tm2 > 0.011 ? 1.1 + (rsh_tm2 - 0.011)*275 : 1.1 - (0.011 - rsh_tm2)*150}

* Skin depth is taken at fskin in every analysis, since a resistance that follows hertz makes
* ngspice solve the operating point again at every AC point.
.param tc1 = 3.7m tc2 = 3.8m
.func sheet(base, slope, t) {base*(1 + slope*(t - 27))}
.func depth(base, slope, thick, t) {sqrt(sheet(base, slope, t)*thick/(pi*fskin*mu0))}
.func faces(x) {x*(sinh(2*x) + sin(2*x))/(cosh(2*x) - cos(2*x))}
.func skin(base, slope, thick, length, t) {sheet(base, slope, t)*length/w*faces(thick/(2*depth(base, slope, thick, t)))}
.func crowd(base) {crowding*(w/average)**2/(1 + (corner*base/(fskin*mu0*w))**2)}

* Oxide and turn-to-turn capacitance of a strip over silicon (Sakurai and Tamaru).
* Adjacent turns and the TopMetal1 crossings under TopMetal2 differ by about half the port
* voltage in two turns, so each counts a quarter across the port (1/nr_r**2 beyond two).
.func ground(thick, height) {eox*(1.15*w/height + 2.80*(thick/height)**0.222)}
.param coupling = {eox*(0.03*w/11.23u + 0.83*3u/11.23u - 0.07*(3u/11.23u)**0.222)*(s/11.23u)**(-1.34)}
.param run = {8*tan(pi/8)*((nr_r - 1)*(outer - 2*w - s) - (nr_r - 1)*(nr_r - 2)*(w + s))}
.param cs = {max(3*(nr_r - 1)*w*w*eox/2.8u/4 + coupling*run/nr_r**2, 1e-18)}
.param cox = {ground(3u, 11.23u)*top2 + ground(2u, 6.43u)*top1}
.param rhosub = 0.5
.param area = {w*(top2 + top1)}
.param csub = {esi*area/2/hsub}
.param rsub = {rhosub*hsub/(area/2)}

.func series(t) {skin(rsh_tm2, tc2, 3u, top2, t)*(1 + crowd(sheet(rsh_tm2, tc2, t))) + skin(rsh_tm1, tc1, 2u, top1, t)
+ + 2*nr_r*rtv2/vias*(1 + tc2*(t - 27))}

* R1 takes the series loss at -40, 27 and 125 C exactly through tc1 and tc2 and stays a
* plain resistor, because a resistance written with temper becomes a B source, which
* .noise leaves noiseless.
.param rnom = {series(27)}
.param hot = {series(125)/rnom - 1}
.param cold = {series(-40)/rnom - 1}
.param rquad = {(hot/98 + cold/67)/165}
.param rlin = {hot/98 - 98*rquad}

L1 p 1 {lsheet + lpair}
R1 1 m {rnom} tc1 = {rlin} tc2 = {rquad}
CS p m {cs}
COXP p 2 {cox/2}
CSUBP 2 sub {csub}
RSUBP 2 sub {rsub}
COXM m 3 {cox/2}
CSUBM 3 sub {csub}
RSUBM 3 sub {rsub}
.ends inductor2
