* Stop-time search (inserted into arc_nldm.sp, not run alone; arc_settle.sp is the same search as a
* deck of its own, for ramps). At the slowest grid point (the last row's input edges, the largest
* load {{SETTLE_LOAD}}) each output edge runs from the cell's DC state as the grid's points do: the
* related input rises (then, in a second run, falls) at td; the output is "settled" when, at the end
* of the window th, it is within {{SETTLE_TOL}} V of the cell's own DC output level for the new input
* state. th doubles from {{T0}} until both edges settle, then {{BISECTIONS}} bisection steps shrink
* it; the smallest settled th is reported as point {{SETTLE_POINT}} (tstop) and becomes the grid's
* window. hi stays 0 when nothing settled.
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
let tstep = 0
let maxstep = 0
alter @{{IN_SOURCE}}[pwl] = [ 0 0 1 0 ]
op
let vlo = v({{OUT_NODE}})
alter @{{IN_SOURCE}}[pwl] = [ 0 {{VDD}} 1 {{VDD}} ]
op
let vhi = v({{OUT_NODE}})
while it < {{MAX_DOUBLINGS}} + {{BISECTIONS}}
  let td = th/100
  let tsim = 1.01*th
  let tstep = th/2000
  let maxstep = th/100/{{MAXSTEP_DIVISOR}}
* the slowest row's edges
  let i = ns - 1
{{FILL_RISE}}
{{FILL_FALL}}
{{SET_SETTLE_LOAD_FIRST}}
  alter @{{IN_SOURCE}}[pwl] = rwave
  let y1 = -1
  tran $&tstep $&tsim 0 $&maxstep
  meas tran y1 find v({{OUT_NODE}}) at=$&th
  let e1 = abs(y1 - vhi)
  destroy all
* the fall runs only when the rise settled: either unsettled edge makes th too short
  let e2 = tol
  if e1 < tol
{{SET_SETTLE_LOAD_SECOND}}
    alter @{{IN_SOURCE}}[pwl] = fwave
    let y2 = -1
    tran $&tstep $&tsim 0 $&maxstep
    meas tran y2 find v({{OUT_NODE}}) at=$&th
    let e2 = abs(y2 - vlo)
    destroy all
  end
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
