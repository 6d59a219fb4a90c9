* A path gate of wudel verify with a real pre-driver (src/wudel/verify/PreDriver.h): the path's
* input a is driven by two like stages of a kit cell (xp1: in -> p1, xp2: p1 -> a), each node loaded
* by the pre-driver's fanout: p1 by xp2 and fanout - 1 more copies of the cell, a by the path's first
* cell and fanout - 1 more; only the first stage sees an ideal ramp. The path is the same netlist
* OpenSTA reads (OUT/work/paths/*.v), side inputs tie1 / tie0 held by DC sources, y loaded by
* {{LOAD}} F besides its gates.
* Per edge at a (rising, then falling) the ramp's full swing r is searched until a's 20-80 % time is
* {{TARGET}} s within {{SLEW_TOL}} (relative): r = {{RAMP_FAST}} s first (the fastest edge this
* pre-driver makes; when it is still slower than the target, that edge is kept, reached = 0), then
* r = {{RAMP_START}} s growing x4 to a bracket, then Illinois regula falsi; at most {{MAX_STEPS}}
* transients per edge, each over a window that doubles (at most {{MAX_DOUBLINGS}} times) until a has
* passed its upper slew threshold. Crossings in the search are a's last in their direction: a fast
* ramp first kicks the nodes the wrong way (Miller charge).
* Then in rises with its r from t=0 and falls with its own r from t=HALF ({{HALF_GUESS}} s plus the
* longer r); y must be flat over the last 10 % of each half (settled to its own DC level), else HALF
* doubles (at most 8 times).
* Reports per edge at a: the delay from a's input threshold crossing to y's output threshold
* crossing, a's 20-80 % time (slew_a_*: what OpenSTA is given, over the derate), y's transition,
* the ramp found and whether the target was reached; y {{OUT_AFTER_RISE}}s after a rises.
* Runs alone with `ngspice -b`: replace each double-braced placeholder, then  ngspice -b path_predriver.sp
.lib {{COMBINED_LIB}} {{PROCESS}}
.include {{CELL_NETLIST}}
.temp {{TEMP}}
.option {{OPTIONS}}
VPWR vpwr 0 {{VDD}}
VGND vgnd 0 0
VTIE1 tie1 0 {{VDD}}
VTIE0 tie0 0 0
* Replaced before the first analysis (alter): this line only sets in's kind.
VIN in 0 PWL(0 0 1 0)
* the pre-driver
{{PREDRIVER}}
* the path
{{INSTANCES}}
CY y 0 {{LOAD}}
.control
* Bounded by count, never by seconds: each analysis stops after {{MAX_TIMEPOINTS}} written points,
* and the points it served are flagged with that limit (src/wudel/spice/RetryPolicy.h).
stop after {{MAX_TIMEPOINTS}}
* vectors made before the first analysis live in the const plot and survive `destroy all`
let vsup = {{VDD}}
let target = {{TARGET}}
let rr = 0
let rf = 0
let reached_rise = 1
let reached_fall = 1
let failed = 0
compose wave values 0 0 0 0 0 0
let e = 0
let r = 0
let rlo = 0
let rhi = 0
let slo = 0
let shi = 0
let s = -1
let tw = 0
let tstop = 0
let maxstep = 0
let steps = 0
let found = 0
let settled = 0
let dbl = 0
let side = 0
let phase = 0
let vs1 = 0
let vs2 = 0
let a0 = 0
let a1 = 0
let half = {{HALF_GUESS}}
compose pw values 0 0 1 1 2 1 3 0
let tries = 0
let t1 = 0
let n1 = 0
let n2 = 0
let tstep = 0
let fine = 0
let finestep = 0
while e < 2
* e = 0: a rises; two inverting stages (or two non-inverting), so in rises too
  if e = 0
    let a0 = 0
    let a1 = vsup
    let vs1 = {{SLEW_LO_RISE}}
    let vs2 = {{SLEW_HI_RISE}}
    set dir = rise
  else
    let a0 = vsup
    let a1 = 0
    let vs1 = {{SLEW_HI_FALL}}
    let vs2 = {{SLEW_LO_FALL}}
    set dir = fall
  end
  let wave[1] = a0
  let wave[3] = a0
  let wave[5] = a1
  let steps = 0
  let found = 0
  let r = {{RAMP_FAST}}
  let phase = 1
  let side = 0
  while steps < {{MAX_STEPS}}
    let wave[2] = r/10
    let wave[4] = r/10 + r
    alter @vin[pwl] = wave
    let tw = 1.1*r + 20*target
* a probe only steers the search (the final run measures a's slew again at a finer step)
    let maxstep = target/20/{{MAXSTEP_DIVISOR}}
    let settled = 0
    let dbl = 0
    while dbl <= {{MAX_DOUBLINGS}}
      let tstop = tw
      destroy all
      let s = -1
      tran $&maxstep $&tstop 0 $&maxstep
      meas tran s trig v(a) val=$&vs1 $dir=LAST targ v(a) val=$&vs2 $dir=LAST
      if s > 0
        let settled = 1
        break
      end
      let tw = 2*tw
      let dbl = dbl + 1
    end
    let steps = steps + 1
    if settled = 0
      break
    end
    if phase = 1
      if s > target*(1 + {{SLEW_TOL}})
* the fastest ramp still gives a slower edge: this pre-driver cannot reach the target; keep it
        if e = 0
          let reached_rise = 0
        else
          let reached_fall = 0
        end
        let found = 1
        break
      end
      let rlo = r
      let slo = s
      if s >= target*(1 - {{SLEW_TOL}})
        let found = 1
        break
      end
      let phase = 2
      let r = {{RAMP_START}}
    else
      if abs(s/target - 1) <= {{SLEW_TOL}}
        let found = 1
        break
      end
      if s < target
        let rlo = r
        let slo = s
        if phase = 3
          if side = 1
            let shi = target + (shi - target)/2
          end
        end
        let side = 1
        if phase = 2
          let r = 4*r
        end
      else
        let rhi = r
        let shi = s
        if phase = 3
          if side = 2
            let slo = target - (target - slo)/2
          end
        end
        let side = 2
        let phase = 3
      end
      if phase = 3
        let r = rlo + (rhi - rlo) * (target - slo) / (shi - slo)
      end
    end
  end
  if found = 0
    let failed = 1
    break
  end
  if e = 0
    let rr = r
  else
    let rf = r
  end
  let e = e + 1
end
destroy all
* The path: in rises with rr from t=0 and falls with rf from t=half; each half holds its ramp and
* the path's settling after it.
if rr > rf
  let half = half + rr
else
  let half = half + rf
end
let tries = 0
if failed = 1
  echo "Error: no ramp into the pre-driver gave slew $&target s at a within {{MAX_STEPS}} transients (max_steps) or {{MAX_DOUBLINGS}} doublings (max_doublings), edge $&e"
  let tries = 8
end
let settled = 0
while tries < 8
  let t1 = half
  let tstop = 2 * half
  let pw[2] = rr
  let pw[3] = vsup
  let pw[4] = half
  let pw[5] = vsup
  let pw[6] = half + rf
  let pw[7] = 0
  alter @vin[pwl] = pw
  let tstep = tstop / 4000
  let maxstep = tstop / (400 * {{MAXSTEP_DIVISOR}})
  tran $&tstep $&tstop 0 $&maxstep
  let n1 = 0.9 * half
  let n2 = 1.9 * half
  meas tran yh1 find v(y) at=$&n1
  meas tran yh2 find v(y) at=$&t1
  meas tran yl1 find v(y) at=$&n2
  * at 0.999 of the window: `$&` writes 6 digits, and tstop written so rounds up past the
  * run's last point as often as not (`find at=` then fails as out of interval)
  let tlast = 0.999 * tstop
  meas tran yl2 find v(y) at=$&tlast
  if abs(yh2 - yh1) < 0.005 * vsup
    if abs(yl2 - yl1) < 0.005 * vsup
      let settled = 1
      break
    end
  end
  let half = 2 * half
  let tries = tries + 1
  destroy all
end
if settled = 1
* As path_net.sp: the settling runs take maxstep = window/400, too coarse for a fast edge; rerun with
* 1/25 of the fastest of y's edges, a's edges and the target.
  let fine = target
  let s1 = -1
  let s2 = -1
  meas tran s1 trig v(y) val={{SLEW_LO_RISE}} rise=1 targ v(y) val={{SLEW_HI_RISE}} rise=1
  meas tran s2 trig v(y) val={{SLEW_HI_FALL}} fall=1 targ v(y) val={{SLEW_LO_FALL}} fall=1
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
  let finestep = fine / (25 * {{MAXSTEP_DIVISOR}})
  if finestep < maxstep
    destroy all
    tran $&finestep $&tstop 0 $&finestep
  end
  meas tran tpd_in_rise trig v(a) val={{VIN_RISE}} rise=1 targ v(y) val={{VOUT_AFTER_RISE}} {{OUT_AFTER_RISE}}=1
  meas tran tpd_in_fall trig v(a) val={{VIN_FALL}} fall=1 targ v(y) val={{VOUT_AFTER_FALL}} {{OUT_AFTER_FALL}}=1
  meas tran slew_y_rise trig v(y) val={{SLEW_LO_RISE}} rise=1 targ v(y) val={{SLEW_HI_RISE}} rise=1
  meas tran slew_y_fall trig v(y) val={{SLEW_HI_FALL}} fall=1 targ v(y) val={{SLEW_LO_FALL}} fall=1
  meas tran slew_a_rise trig v(a) val={{SLEW_LO_RISE}} rise=LAST targ v(a) val={{SLEW_HI_RISE}} rise=LAST
  meas tran slew_a_fall trig v(a) val={{SLEW_HI_FALL}} fall=LAST targ v(a) val={{SLEW_LO_FALL}} fall=LAST
  let ramp_rise = rr
  let ramp_fall = rf
  echo "@@ 0 tpd_in_rise $&tpd_in_rise"
  echo "@@ 0 tpd_in_fall $&tpd_in_fall"
  echo "@@ 0 slew_y_rise $&slew_y_rise"
  echo "@@ 0 slew_y_fall $&slew_y_fall"
  echo "@@ 0 slew_a_rise $&slew_a_rise"
  echo "@@ 0 slew_a_fall $&slew_a_fall"
  echo "@@ 0 ramp_rise $&ramp_rise"
  echo "@@ 0 ramp_fall $&ramp_fall"
  echo "@@ 0 reached_rise $&reached_rise"
  echo "@@ 0 reached_fall $&reached_fall"
  echo "@@ 0 half $&half"
else
  if failed = 0
    echo "Error: output not settled after 8 doublings (tries)"
  end
end
.endc
.end
