* NLDM tables of one timing arc at one corner: every input slew x output load point, both output edges.
* Per point the related input rises at td, is held for a half window (the settled stop time found
* by arc_settle.sp), falls, and is held for another half window; the other inputs sit at the levels
* that sensitise the arc. Ramps are full-swing times: Liberty slew x derate / (upper - lower threshold).
* Run by hand: replace each double-braced placeholder, copy combined/spinit beside the deck as
* .spiceinit, then  ngspice -b arc_nldm.sp
* Reports, per point k = slew index * (number of loads) + load index:
*   d1/s1 delay and transition of the output edge that follows the input rise, d2/s2 the input fall,
*   y1/y2 the output at the end of each half window, vlo/vhi the output DC levels (input low/high).
.lib {{COMBINED_LIB}} {{PROCESS}}
.include {{CELL_NETLIST}}
.temp {{TEMP}}
.option {{OPTIONS}}
VDD vdd 0 {{VDD}}
VIN {{IN_NODE}} 0 PWL(0 0 1 0)
{{SIDE_SOURCES}}
{{INSTANCE}}
CL {{OUT_NODE}} 0 1f
.control
* vectors made before the first analysis live in the const plot and survive `destroy all`
let vlo = 0
* a failed `find` leaves these at -1, which never counts as settled
let y1 = -1
let y2 = -1
* the transient runs 1 % past the end of the window so that `find at=tend` never falls off it
let tsim = 0
let vhi = 0
let i = 0
let j = 0
let k = 0
let t1 = 0
let t2 = 0
* each list ends in a 0 that is not a grid point: ngspice will not index a one-element vector
compose loads values {{LOADS}} 0
compose rramps values {{RISE_RAMPS}} 0
compose framps values {{FALL_RAMPS}} 0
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
alter @vin[pwl] = [ 0 0 1 0 ]
op
let vlo = v({{OUT_NODE}})
alter @vin[pwl] = [ 0 {{VDD}} 1 {{VDD}} ]
op
let vhi = v({{OUT_NODE}})
let i = 0
if th = 0
  let ns = 0
end
while i < ns
  let j = 0
  while j < nl
    let k = i*nl + j
    alter cl loads[j]
    let t1 = td + rramps[i]
    let t2 = th + framps[i]
    alter @vin[pwl] = [ 0 0 $&td 0 $&t1 {{VDD}} $&th {{VDD}} $&t2 0 ]
    let y1 = -1
    let y2 = -1
    let s1 = -1
    let s2 = -1
    tran $&tstep $&tsim 0 $&maxstep
* The window's maxstep (th/200) is far too coarse for the fast points of the grid (inv_1 at
* 1.8 V: a 11.5 ps output edge measured as 20.5 ps with a 30 ps maxstep). A first, coarse run
* finds the point's own edges; the measured run then takes a maxstep of 1/25 of the fastest of
* them and of the input ramps.
    meas tran s1 trig v({{OUT_NODE}}) val={{E1_FROM_V}} {{E1}}=1 targ v({{OUT_NODE}}) val={{E1_TO_V}} {{E1}}=1
    meas tran s2 trig v({{OUT_NODE}}) val={{E2_FROM_V}} {{E2}}=1 td=$&th targ v({{OUT_NODE}}) val={{E2_TO_V}} {{E2}}=1 td=$&th
    let fine = rramps[i]
    if framps[i] < fine
      let fine = framps[i]
    end
    if s1 > 0
      if s1 < fine
        let fine = s1
      end
    end
    if s2 > 0
      if s2 < fine
        let fine = s2
      end
    end
    let finestep = fine/25/{{MAXSTEP_DIVISOR}}
    if finestep < maxstep
      destroy all
      tran $&tstep $&tsim 0 $&finestep
    end
    meas tran d1 trig v({{IN_NODE}}) val={{IN_RISE_V}} rise=1 targ v({{OUT_NODE}}) val={{E1_DELAY_V}} {{E1}}=1
    meas tran s1 trig v({{OUT_NODE}}) val={{E1_FROM_V}} {{E1}}=1 targ v({{OUT_NODE}}) val={{E1_TO_V}} {{E1}}=1
    meas tran d2 trig v({{IN_NODE}}) val={{IN_FALL_V}} fall=1 targ v({{OUT_NODE}}) val={{E2_DELAY_V}} {{E2}}=1 td=$&th
    meas tran s2 trig v({{OUT_NODE}}) val={{E2_FROM_V}} {{E2}}=1 td=$&th targ v({{OUT_NODE}}) val={{E2_TO_V}} {{E2}}=1 td=$&th
    meas tran y1 find v({{OUT_NODE}}) at=$&th
    meas tran y2 find v({{OUT_NODE}}) at=$&tend
    echo "@@ $&k d1 $&d1"
    echo "@@ $&k s1 $&s1"
    echo "@@ $&k d2 $&d2"
    echo "@@ $&k s2 $&s2"
    echo "@@ $&k y1 $&y1"
    echo "@@ $&k y2 $&y2"
    echo "@@ $&k vlo $&vlo"
    echo "@@ $&k vhi $&vhi"
    destroy all
    let j = j + 1
  end
  let i = i + 1
end
.endc
.end
