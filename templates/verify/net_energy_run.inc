* Run {{K}}: a {{IN_EDGE}}s, w {{OUT_EDGE}}s.
alter @va[pwl] = [ 0 {{V_BEFORE}} 1 {{V_BEFORE}} ]
op
let ib = i(vdrv)
let vbefore = v(w)
alter @va[pwl] = [ 0 {{V_AFTER}} 1 {{V_AFTER}} ]
op
let ia = i(vdrv)
let vafter = v(w)
destroy all
alter @va[pwl] = [ {{EDGE}} ]
let td = {{TD}}
let tedge = {{TEDGE}}
let tw = {{WINDOW}}
let maxstep = tw/100/{{MAXSTEP_DIVISOR}}
let tsim = 1.01*tw
tran $&maxstep $&tsim 0 $&maxstep
meas tran tx when v(w)={{OUT_V}} {{OUT_DIR}}=LAST
meas tran yend find v(w) at=$&tw
let settled = 0
if abs(yend - vafter) < 0.01*vdd
  let settled = 1
end
let band = vafter - 0.01*vdd
if vafter < vbefore
  let band = vafter + 0.01*vdd
end
meas tran tq when v(w)=$&band cross=LAST
let te = td + 4*(tq - td)
if te < td + 2*tedge
  let te = td + 2*tedge
end
if te > tw
  let te = tw
end
let qs = integ(i(vdrv))
meas tran qa find qs at=$&td
meas tran qb find qs at=$&te
* ngspice's sign: the source's current is negative when it delivers.
let esup = -vdd*(qb - qa)
let eleak = -vdd*(ib*(tx - td) + ia*(te - tx))
let energy = esup - eleak
echo "@@ {{K}} energy $&energy"
echo "@@ {{K}} settled $&settled"
destroy all
