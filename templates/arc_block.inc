* One timing arc of arc_nldm.sp: {{IN_NODE}} -> {{OUT_NODE}}, its points numbered from {{POINT_BASE}}.
* The previous arc's plots go; the other inputs take the levels that sensitise this arc.
destroy all
{{SIDE_LEVELS}}
* This arc's grid; each list ends in a 0 that is not a grid point: ngspice will not index a
* one-element vector. Composed after `destroy all`, so they live in the const plot.
compose loads values {{LOADS}} 0
compose rramps values {{RISE_RAMPS}} 0
compose framps values {{FALL_RAMPS}} 0
* The related input's PWL edges: rwave rises at td and stays high, fwave falls at td and stays low
* (rramps/framps hold each row's edge duration, start to rail).
{{WAVE_SETUP}}
* The load: the capacitor cl, or the receiving gates of receiver_load.inc.
{{LOAD_SETUP}}
let nl = length(loads) - 1
let ns = length(rramps) - 1
* The window: a number found beforehand (arc_settle.sp), or `hi` of the stop-time search
* (stop_time_search.inc) run here first; 0 when the output never settled, and then no point runs.
{{STOP_TIME_SEARCH}}
let th = {{HALF_WINDOW}}
let td = th/100
let tsim = 1.01*th
let tstep = th/2000
* ngspice chooses each step from its truncation error ({{STEP_CONTROL}} on the .option line); the
* maxstep keeps the settled stretch sampled for `find at=th`, and sets ngspice's smallest step
* (1e-11 x maxstep). th/25: at th/100 the settled stretch took a hundred steps a run, 8 % of the CPU
* of xor2_1's and nor4_1's decks on the CI grid (tables the same within 0.35 %). But the smallest
* step must stay far below the block's fastest edge: at th/50 a 1 ps ramp in a 5 ms window (0.25 V)
* stopped on "timestep too small", at th/100 it ran; so maxstep is at most 5e7 x that edge (smallest
* step 2000 x below it), and never below th/100.
let maxstep = th/25
let fastest = rramps[0]
if framps[0] < fastest
  let fastest = framps[0]
end
if maxstep > 5e7*fastest
  let maxstep = 5e7*fastest
end
if maxstep < th/100
  let maxstep = th/100
end
let maxstep = maxstep/{{MAXSTEP_DIVISOR}}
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
* Each output edge is a run of its own from the cell's DC state (the input low, then high): the
* window th holds one edge and its settling, and nothing of the other edge is simulated in it.
* Charge: the trapezoid of the supply current (integ) from td to qt, 4x the time the output took to
* come within SETTLE_TOL of its new level and at least twice the input's edge, whose slow tail keeps
* short-circuit current flowing after the output has settled (at most th): the rest is leakage, which the
* characteriser takes out, and over th of the slowest point it can be 100x the switching charge of
* a fast one (nor4_1 at 0.25 V: 3e-14 C of leakage in 0.47 s beside 1.25e-16 C into 0.5 fF), its
* small errors then the energy's large ones. ngspice's `meas integ` is off on unevenly spaced
* steps (inv_1 at 0.4 V into 50 fF: -1.29e-14 C where the trapezoid of the same points, and the
* load's own C x V, give -2.04e-14 C), so integ() is read at both ends.
while i < ns
  let j = 0
  while j < nl
    let k = {{POINT_BASE}} + i*nl + j
{{FILL_RISE}}
{{FILL_FALL}}
* Input rise: the output edge {{E1}}.
{{SET_LOAD_FIRST}}
    alter @{{IN_SOURCE}}[pwl] = rwave
    let y1 = -1
    let qt1 = -1
    let tye = th
    tran $&tstep $&tsim 0 $&maxstep
{{REFERENCE_FIRST}}
    meas tran d1 trig v({{IN_NODE}}) val={{IN_RISE_V}} rise=1 targ v({{OUT_NODE}}) val={{E1_DELAY_V}} {{E1}}=1
    meas tran s1 trig v({{OUT_NODE}}) val={{E1_FROM_V}} {{E1}}=1 targ v({{OUT_NODE}}) val={{E1_TO_V}} {{E1}}=1
    meas tran y1 find v({{OUT_NODE}}) at=$&tye
    let qs = integ(i(vdd))
* the edge of the band around the new level on the side the output comes from (ngspice has no sgn)
    let band = vhi + {{SETTLE_TOL}}
    if vlo < vhi
      let band = vhi - {{SETTLE_TOL}}
    end
    meas tran tq when v({{OUT_NODE}})=$&band cross=LAST
    let qt1 = td + 4*(tq - td)
    if qt1 < td + 2*rramps[i]
      let qt1 = td + 2*rramps[i]
    end
    if qt1 > tye
      let qt1 = tye
    end
    meas tran qa find qs at=$&td
    meas tran qb find qs at=$&qt1
    let q1 = qb - qa
    echo "@@ $&k d1 $&d1"
    echo "@@ $&k s1 $&s1"
    echo "@@ $&k y1 $&y1"
    echo "@@ $&k q1 $&q1"
    echo "@@ $&k qt1 $&qt1"
    destroy all
* Input fall: the output edge {{E2}}.
{{SET_LOAD_SECOND}}
    alter @{{IN_SOURCE}}[pwl] = fwave
    let y2 = -1
    let qt2 = -1
    let tye = th
    tran $&tstep $&tsim 0 $&maxstep
{{REFERENCE_SECOND}}
    meas tran d2 trig v({{IN_NODE}}) val={{IN_FALL_V}} fall=1 targ v({{OUT_NODE}}) val={{E2_DELAY_V}} {{E2}}=1
    meas tran s2 trig v({{OUT_NODE}}) val={{E2_FROM_V}} {{E2}}=1 targ v({{OUT_NODE}}) val={{E2_TO_V}} {{E2}}=1
    meas tran y2 find v({{OUT_NODE}}) at=$&tye
    let qs = integ(i(vdd))
* the edge of the band around the new level on the side the output comes from (ngspice has no sgn)
    let band = vlo + {{SETTLE_TOL}}
    if vhi < vlo
      let band = vlo - {{SETTLE_TOL}}
    end
    meas tran tq when v({{OUT_NODE}})=$&band cross=LAST
    let qt2 = td + 4*(tq - td)
    if qt2 < td + 2*framps[i]
      let qt2 = td + 2*framps[i]
    end
    if qt2 > tye
      let qt2 = tye
    end
    meas tran qa find qs at=$&td
    meas tran qb find qs at=$&qt2
    let q2 = qb - qa
    echo "@@ $&k d2 $&d2"
    echo "@@ $&k s2 $&s2"
    echo "@@ $&k y2 $&y2"
    echo "@@ $&k q2 $&q2"
    echo "@@ $&k qt2 $&qt2"
    echo "@@ $&k vlo $&vlo"
    echo "@@ $&k vhi $&vhi"
    echo "@@ $&k ilo $&ilo"
    echo "@@ $&k ihi $&ihi"
    destroy all
    let j = j + 1
  end
  let i = i + 1
end
