* The alpha-power law (Sakurai-Newton) as an ngspice device: a B source between drain d and source
* s whose current is the law's Id(Vgs, Vds) with the fitted Id0, VD0, alpha and Vth at the
* reference supply vdd (the thesis, Subthreshold Circuit Design and Optimization, section 5.2.2):
*   Id0' = Id0 ((Vgs - Vth) / (VDD - Vth))^alpha,  VD0' = VD0 ((Vgs - Vth) / (VDD - Vth))^(alpha/2)
*   Id = 0 (Vgs <= Vth),  (Id0' / VD0') Vds (Vds < VD0'),  Id0' (Vds >= VD0')
* Id0' / VD0' is written Id0 / VD0 r^(alpha/2): no division by a vanishing VD0'. r is held at
* 1e-9 or above, where the law's current is below 1e-10 of Id0, so that the Jacobian stays finite
* at Vgs = Vth. pol = 1 for an nfet, -1 for a pfet; symmetric in drain and source (with Vds < 0 the
* terminals swap roles). The law has no current at Vgs <= Vth: gleak (stated by the caller,
* 1e-15 S, the decks' own gmin) keeps every node tied by a conductance.
.subckt law_alpha_power d g s params: pol=1 id0=1e-4 vd0=0.5 alpha=1.3 vth=0.5 vdd=1.8 gleak=1e-15
.func r(vgs) {max((vgs - vth) / (vdd - vth), 1e-9)}
.func ilaw(vgs, vds) {vgs <= vth ? 0 : (vds < vd0 * r(vgs) ** (alpha / 2) ? id0 / vd0 * r(vgs) ** (alpha / 2) * vds : id0 * r(vgs) ** alpha)}
B1 d s I = pol * (pol * (v(d) - v(s)) >= 0 ? ilaw(pol * (v(g) - v(s)), pol * (v(d) - v(s))) : -ilaw(pol * (v(g) - v(d)), pol * (v(s) - v(d)))) + gleak * (v(d) - v(s))
.ends law_alpha_power
