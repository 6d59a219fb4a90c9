* Stop-time search (inserted into arc_nldm.sp, not run alone; arc_settle.sp is the same search as a
* deck of its own, for ramps). At the slowest grid point (the last row's input edges, the largest
* load {{SETTLE_LOAD}}) the related input rises at td and falls after a half window th; the
* output is "settled" when, at the end of each half window, it is within {{SETTLE_TOL}} V of the
* cell's own DC output level for that input state. th doubles from {{T0}} until settled, then
* {{BISECTIONS}} bisection steps shrink it; the smallest settled th is reported as point
* {{SETTLE_POINT}} (tstop) and becomes the grid's half window. hi stays 0 when nothing settled.
let tol = {{SETTLE_TOL}}
let th = {{T0}}
let lo = 0
let hi = 0
let nb = 0
let it = 0
let e1 = 0
let e2 = 0
* vectors made before the first analysis live in the const plot and survive `destroy all`
let td = 0
let tend = 0
let tstep = 0
let maxstep = 0
{{SET_SETTLE_LOAD}}
alter @{{IN_SOURCE}}[pwl] = [ 0 0 1 0 ]
op
let vlo = v({{OUT_NODE}})
alter @{{IN_SOURCE}}[pwl] = [ 0 {{VDD}} 1 {{VDD}} ]
op
let vhi = v({{OUT_NODE}})
while it < {{MAX_DOUBLINGS}} + {{BISECTIONS}}
  let td = th/100
  let tend = 2*th
  let tsim = 1.01*tend
  let tstep = th/2000
  let maxstep = th/200/{{MAXSTEP_DIVISOR}}
* the slowest row's edges (the block's `wave`)
  let i = ns - 1
  let tf = th
{{FILL_RISE}}
{{FILL_FALL}}
{{FILL_SWITCH}}
  alter @{{IN_SOURCE}}[pwl] = wave
  let y1 = -1
  let y2 = -1
  tran $&tstep $&tsim 0 $&maxstep
  meas tran y1 find v({{OUT_NODE}}) at=$&th
  meas tran y2 find v({{OUT_NODE}}) at=$&tend
  let e1 = abs(y1 - vhi)
  let e2 = abs(y2 - vlo)
  destroy all
  if e1 < tol
    if e2 < tol
      let hi = th
    else
      let lo = th
    end
  else
    let lo = th
  end
  if hi = 0
    let th = 2*th
  else
    if nb >= {{BISECTIONS}}
      break
    end
    let th = (lo + hi)/2
    let nb = nb + 1
  end
  let it = it + 1
end
if hi > 0
  echo "@@ {{SETTLE_POINT}} tstop $&hi"
else
  echo "Error: output not settled within {{MAX_DOUBLINGS}} doublings (max_doublings) and {{BISECTIONS}} bisections"
  echo "@@ {{SETTLE_POINT}} tstop"
end
