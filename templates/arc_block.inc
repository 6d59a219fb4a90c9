* One timing arc of arc_nldm.sp: {{IN_NODE}} -> {{OUT_NODE}}, its points numbered from {{POINT_BASE}}.
* The previous arc's plots go; the other inputs take the levels that sensitise this arc.
destroy all
{{SIDE_LEVELS}}
* This arc's grid; each list ends in a 0 that is not a grid point: ngspice will not index a
* one-element vector. Composed after `destroy all`, so they live in the const plot.
compose loads values {{LOADS}} 0
compose rramps values {{RISE_RAMPS}} 0
compose framps values {{FALL_RAMPS}} 0
* rwin/fwin: each row's edge up to 99 % of its swing, the part a point's window scales with (a
* driver's edge then creeps to the rail for up to 10x its slew; ramps: the ramp itself)
compose rwin values {{RISE_WINDOWS}} 0
compose fwin values {{FALL_WINDOWS}} 0
* The related input's PWL, `wave`: [ 0 v  rise breakpoints  fall breakpoints ]. The rise edge
* starts at td, the fall edge at tf; rramps/framps hold each row's edge duration (start to rail).
{{WAVE_SETUP}}
* The load: the capacitor cl, or receiving gates (receiver_load.inc) on duty by turns.
{{LOAD_SETUP}}
let nl = length(loads) - 1
let ns = length(rramps) - 1
* The half window: a number found beforehand (arc_settle.sp), or `hi` of the stop-time search
* (stop_time_search.inc) run here first; 0 when the output never settled, and then no point runs.
{{STOP_TIME_SEARCH}}
let th = {{HALF_WINDOW}}
let td = th/100
let tend = 2*th
let tsim = 1.01*tend
let tstep = th/2000
let maxstep = th/200/{{MAXSTEP_DIVISOR}}
* the cell's own output levels, which at low VDD are not the rails
alter @{{IN_SOURCE}}[pwl] = [ 0 0 1 0 ]
op
let vlo = v({{OUT_NODE}})
let ilo = i(vdd)
alter @{{IN_SOURCE}}[pwl] = [ 0 {{VDD}} 1 {{VDD}} ]
op
let vhi = v({{OUT_NODE}})
let ihi = i(vdd)
let i = 0
if th = 0
  let ns = 0
end
while i < ns
  let j = 0
  while j < nl
    let k = {{POINT_BASE}} + i*nl + j
{{SET_LOAD}}
    let tf = th
{{FILL_RISE}}
{{FILL_FALL}}
{{FILL_SWITCH}}
    alter @{{IN_SOURCE}}[pwl] = wave
    let y1 = -1
    let y2 = -1
    let cs1 = -1
    let cs2 = -1
    let cd1 = -1
    let cd2 = -1
* Coarse run over the whole window: finds this point's own edges.
    tran $&tstep $&tsim 0 $&maxstep
    meas tran cd1 trig v({{IN_NODE}}) val={{IN_RISE_V}} rise=1 targ v({{OUT_NODE}}) val={{E1_DELAY_V}} {{E1}}=1
    meas tran cs1 trig v({{OUT_NODE}}) val={{E1_FROM_V}} {{E1}}=1 targ v({{OUT_NODE}}) val={{E1_TO_V}} {{E1}}=1
    meas tran cd2 trig v({{IN_NODE}}) val={{IN_FALL_V}} fall=1 targ v({{OUT_NODE}}) val={{E2_DELAY_V}} {{E2}}=1 td=th
    meas tran cs2 trig v({{OUT_NODE}}) val={{E2_FROM_V}} {{E2}}=1 td=th targ v({{OUT_NODE}}) val={{E2_TO_V}} {{E2}}=1 td=th
* Measured run. The window's maxstep (th/200) is far too coarse for the fast points of the grid
* (inv_1 at 1.8 V: a 11.5 ps output edge measured as 20.5 ps with a 30 ps maxstep), so this run
* takes a maxstep (and print step) of 1/25 of the faster of the point's two output edges.
* To keep that affordable its half window is the point's own: 20x the longer of the two coarse
* edges (input edge to 99 % + |delay| + transition) past td, at least the input edge's whole
* duration, at most th. If the output has not settled within
* SETTLE_TOL of its DC level there, the run is repeated over the full window th.
* The input's breakpoints are breakpoints of the transient and a piecewise-linear edge needs no small
* step, so only the output edges set the step; the input edge is the fallback when the coarse run
* found no edge.
    let fine = rramps[i]
    if cs1 > 0
      let fine = cs1
    end
    if cs2 > 0
      if cs2 < fine
        let fine = cs2
      end
    end
    let thk = th
    if cs1 > 0
      if cs2 > 0
        let e1 = rwin[i] + abs(cd1) + cs1
        let e2 = fwin[i] + abs(cd2) + cs2
        if e2 > e1
          let e1 = e2
        end
        if td + 20*e1 < th
          let thk = td + 20*e1
        end
* the fall edge starts only after the rise edge's last breakpoint
        if thk < td + 1.01*rramps[i]
          let thk = td + 1.01*rramps[i]
        end
        if thk > th
          let thk = th
        end
      end
    end
    let pass = 0
    while pass < 2
      let tendk = 2*thk
      let tsimk = 1.01*tendk
      let finestep = fine/25/{{MAXSTEP_DIVISOR}}
      if thk/200/{{MAXSTEP_DIVISOR}} < finestep
        let finestep = thk/200/{{MAXSTEP_DIVISOR}}
      end
      let tf = thk
{{FILL_FALL}}
{{FILL_SWITCH}}
      alter @{{IN_SOURCE}}[pwl] = wave
      destroy all
      let y1 = -1
      let y2 = -1
      tran $&finestep $&tsimk 0 $&finestep
      meas tran y1 find v({{OUT_NODE}}) at=$&thk
      meas tran y2 find v({{OUT_NODE}}) at=$&tendk
      let pass = 2
      if thk < th
        if abs(y1 - vhi) > {{SETTLE_TOL}}
          let pass = 1
        end
        if abs(y2 - vlo) > {{SETTLE_TOL}}
          let pass = 1
        end
      end
      if pass < 2
        let thk = th
      end
    end
    meas tran d1 trig v({{IN_NODE}}) val={{IN_RISE_V}} rise=1 targ v({{OUT_NODE}}) val={{E1_DELAY_V}} {{E1}}=1
    meas tran s1 trig v({{OUT_NODE}}) val={{E1_FROM_V}} {{E1}}=1 targ v({{OUT_NODE}}) val={{E1_TO_V}} {{E1}}=1
    meas tran d2 trig v({{IN_NODE}}) val={{IN_FALL_V}} fall=1 targ v({{OUT_NODE}}) val={{E2_DELAY_V}} {{E2}}=1 td=thk
    meas tran s2 trig v({{OUT_NODE}}) val={{E2_FROM_V}} {{E2}}=1 td=thk targ v({{OUT_NODE}}) val={{E2_TO_V}} {{E2}}=1 td=thk
    meas tran q1 integ i(vdd) from=td to=thk
    meas tran q2 integ i(vdd) from=thk to=tendk
    echo "@@ $&k d1 $&d1"
    echo "@@ $&k s1 $&s1"
    echo "@@ $&k d2 $&d2"
    echo "@@ $&k s2 $&s2"
    echo "@@ $&k y1 $&y1"
    echo "@@ $&k y2 $&y2"
    echo "@@ $&k vlo $&vlo"
    echo "@@ $&k vhi $&vhi"
    echo "@@ $&k thk $&thk"
    echo "@@ $&k q1 $&q1"
    echo "@@ $&k q2 $&q2"
    echo "@@ $&k ilo $&ilo"
    echo "@@ $&k ihi $&ihi"
    destroy all
    let j = j + 1
  end
  let i = i + 1
end
