* The square law (Shockley) as an ngspice device: a B source between drain d and source s whose
* current is the law's Id(Vgs, Vds) with the fitted K and Vth (the thesis, Subthreshold Circuit
* Design and Optimization, section 5.2.1):
*   Id = 0                               Vgs <= Vth
*   Id = K ((Vgs - Vth) Vds - Vds^2 / 2)  Vds <  Vgs - Vth  (linear)
*   Id = K / 2 (Vgs - Vth)^2             Vds >= Vgs - Vth  (saturation)
* `wudel device` fits K and Vth on saturation (Vds = VDD); the linear branch is the law's own, with
* the same K and Vth. pol = 1 for an nfet, -1 for a pfet (voltages and current mirrored). The law
* is symmetric in drain and source: with Vds < 0 the terminals swap roles (the kit's cells write
* drain and source in either order). The law has no current at Vgs <= Vth: gleak (stated by the
* caller, 1e-15 S, the decks' own gmin) keeps every node tied by a conductance.
.subckt law_shockley d g s params: pol=1 k=1e-4 vth=0.5 gleak=1e-15
.func ov(vgs) {max(vgs - vth, 0)}
.func ilaw(vgs, vds) {vds < ov(vgs) ? k * (ov(vgs) * vds - 0.5 * vds * vds) : 0.5 * k * ov(vgs) * ov(vgs)}
B1 d s I = pol * (pol * (v(d) - v(s)) >= 0 ? ilaw(pol * (v(g) - v(s)), pol * (v(d) - v(s))) : -ilaw(pol * (v(g) - v(d)), pol * (v(s) - v(d)))) + gleak * (v(d) - v(s))
.ends law_shockley
