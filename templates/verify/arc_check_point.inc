* Point {{K}}: {{REL}} {{IN_EDGE}} -> {{OUT}} {{OUT_EDGE}} ({{SENSE}}), {{SIDES}}; slew {{SLEW}} s,
* load {{LOAD}} F = {{LOAD_KIND}}.
{{SIDE_LEVELS}}
alter @flc[gain] = {{COUNT}}
alter cld {{CAP}}
let cload = {{LOAD}}
* Leakage either side of the edge, taken out of its supply charge as Liberty's internal power is.
alter @v{{REL}}[pwl] = [ 0 {{V_BEFORE}} 1 {{V_BEFORE}} ]
op
let ib = i(vpwr)
let vbefore = v({{OUT}})
alter @v{{REL}}[pwl] = [ 0 {{V_AFTER}} 1 {{V_AFTER}} ]
op
let ia = i(vpwr)
let vafter = v({{OUT}})
destroy all
alter @v{{REL}}[pwl] = [ {{EDGE}} ]
let td = {{TD}}
let tedge = {{TEDGE}}
let tw = {{WINDOW}}
let maxstep = tw/100/{{MAXSTEP_DIVISOR}}
let tsim = 1.01*tw
tran $&maxstep $&tsim 0 $&maxstep
meas tran d trig v({{REL_NODE}}) val={{IN_V}} {{IN_DIR}}=1 targ v({{OUT}}) val={{OUT_V}} {{OUT_DIR}}=LAST
meas tran s trig v({{OUT}}) val={{SLEW_FROM_V}} {{OUT_DIR}}=LAST targ v({{OUT}}) val={{SLEW_TO_V}} {{OUT_DIR}}=LAST
meas tran tx when v({{OUT}})={{OUT_V}} {{OUT_DIR}}=LAST
* The output has settled when it ends within 1 % of VDD of its DC level after the edge.
meas tran yend find v({{OUT}}) at=$&tw
let settled = 0
if abs(yend - vafter) < 0.01*vdd
  let settled = 1
end
* Charge from the edge's start until four times the output's time to come within 1 % of VDD of its
* new level, and at least twice the input edge (its slow tail keeps short-circuit current flowing):
* the window the library states for its internal power (README, "Internal power"). It is a
* convention, not a settled value: a series stack's inner nodes go on drawing junction charge from
* the well long after the output has settled (nor4_1 A at 1.80 V, 0.5 fF: 0.91 fJ at three times,
* 1.00 at four, 1.05 at eight).
let band = vafter - 0.01*vdd
if vafter < vbefore
  let band = vafter + 0.01*vdd
end
meas tran tq when v({{OUT}})=$&band cross=LAST
let te = td + 4*(tq - td)
if te < td + 2*tedge
  let te = td + 2*tedge
end
if te > tw
  let te = tw
end
let qs = integ(i(vpwr))
meas tran qa find qs at=$&td
meas tran qb find qs at=$&te
* ngspice's sign: the source's current is negative when it delivers.
let esup = -vdd*(qb - qa)
let eleak = -vdd*(ib*(tx - td) + ia*(te - tx))
let eint = esup - eleak - 0.5*cload*vdd*vdd
echo "@@ {{K}} delay $&d"
echo "@@ {{K}} transition $&s"
echo "@@ {{K}} energy $&eint"
echo "@@ {{K}} settled $&settled"
destroy all
