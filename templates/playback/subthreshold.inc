* The subthreshold law as an ngspice device: a B source between drain d and source s whose current
* is the law's Id(Vgs, Vds) with the fitted mu0Cox, n and eta and the fixed Vth (the thesis,
* Subthreshold Circuit Design and Optimization, section 5.6; the design notes, "Analytic models"):
*   Isub = mu0Cox (W/L) VT^2 exp((Vgs - Vth + eta Vds) / (n VT)) (1 - exp(-Vds / VT))
* VT = kT/q with T in kelvin from the circuit's temperature (`temper`, degrees C). The fitted law has
* no (1 - exp(-Vds/VT)) factor: `wudel device` fits it at Vds >= 0.1 V, where the factor is 0.98
* or more (at 25 C; 1 - 1e-5 at Vds >= 0.3 V), and without it the law keeps its current at Vds = 0
* and would drive a node past its rail. pol = 1 for an nfet, -1 for a pfet; symmetric in drain and
* source (with Vds < 0 the terminals swap roles). The law conducts at every Vgs: no leak is added.
* The exponential runs on straight past an argument of 40 (limexp, as SPICE limits junction
* exponentials): e^40 times these fits' prefactors is above 1e11 A, a current no bias of a played
* chain comes near, but a Newton trial step far past the rails would otherwise overflow to inf and
* the DC solution with it (a chain at 0.80 V settled on a node at -491 V).
.subckt law_subthreshold d g s params: pol=1 mu0cox=1e-4 wl=1 vth=0.7 n=1.5 eta=0.05
.param kboltzmann=1.380649e-23 qelectron=1.602176634e-19 xlim=40
.func vt() {kboltzmann * (temper + 273.15) / qelectron}
.func limexp(x) {x < xlim ? exp(x) : exp(xlim) * (1 + x - xlim)}
.func ilaw(vgs, vds) {mu0cox * wl * vt() * vt() * limexp((vgs - vth + eta * vds) / (n * vt())) * (1 - exp(-vds / vt()))}
B1 d s I = pol * (pol * (v(d) - v(s)) >= 0 ? ilaw(pol * (v(g) - v(s)), pol * (v(d) - v(s))) : -ilaw(pol * (v(g) - v(d)), pol * (v(s) - v(d))))
.ends law_subthreshold
