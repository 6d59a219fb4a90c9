* One member of the family of real drivers (src/wudel/edge/EdgeFamily.h): a kit cell {{CELL}} at fanout
* {{FANOUT}}, driven by an edge of its own kind. Two like stages (xp1: in -> p1, xp2: p1 -> a), each
* node loaded by {{FANOUT}} inputs of the same cell (p1: xp2 and the copies lp1_*, a: the copies la_*),
* held pins at tie1 / tie0; only the first stage sees an ideal ramp.
* For each target slew ({{NSLEWS}} of them: the 20-80 % time at a, s) and each edge of a (rising,
* falling), the ramp's full swing r is searched until a's 20-80 % time is the target within
* {{SLEW_TOL}} (relative): r = 2 % of the target's own ramp first (the fastest edge this member makes;
* when it is still slower than the target that edge is kept, reached = 0), then the target's ramp
* growing x4 to a bracket (at most {{RAMP_MAX_SHARE}} target slews: beyond, reached = 0 with the edge
* of the last ramp below it), then Illinois regula falsi; at most {{MAX_STEPS}} transients per edge, each
* window doubling at most {{MAX_DOUBLINGS}} times until a has passed its upper slew threshold.
* Crossings are a's last in their direction (a fast ramp kicks the nodes the wrong way first).
* The final run of each edge: a's own DC levels at the two input levels (below threshold they fall
* short of the rails), then a fine step over a window doubling until a has passed the last level, and
* the times at which a completes each fraction of {{LEVELS}} of its swing.
* Reports per point p = 2 * slew index + (0 rising a, 1 falling a): slew (s), reached (1/0), ramp (s),
* t0 .. t{{NLEVELS_M1}} (s, from the ramp's start).
* Runs alone with `ngspice -b`: replace each double-braced placeholder, copy combined/spinit beside the
* deck as .spiceinit, then  ngspice -b edge_family.sp
.lib {{COMBINED_LIB}} {{PROCESS}}
.include {{CELL_NETLIST}}
.temp {{TEMP}}
.option {{OPTIONS}}
VPWR vpwr 0 {{VDD}}
VGND vgnd 0 0
VTIE1 tie1 0 {{VDD}}
VTIE0 tie0 0 0
VIN in 0 PWL(0 0 1 0)
{{CHAIN}}
.control
* Bounded by count, never by seconds: each analysis stops after {{MAX_TIMEPOINTS}} written points,
* and the points it served are flagged with that limit (src/wudel/spice/RetryPolicy.h).
stop after {{MAX_TIMEPOINTS}}
* vectors made before the first analysis live in the const plot and survive `destroy all`; none is
* named like a node (p1, a, in, ...): inside an analysis's plot that name is the node's voltage
let vsup = {{VDD}}
compose targets values {{TARGETS}} 0
compose lev values {{LEVELS}} 0
let ns = length(targets) - 1
let nlev = length(lev) - 1
compose wave values 0 0 0 0 0 0
compose dcw values 0 0 1 0
let i = 0
let e = 0
let k = 0
let m = 0
let target = 0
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
let reached = 1
let settled = 0
let dbl = 0
let side = 0
let phase = 0
let vs1 = 0
let vs2 = 0
let a0 = 0
let a1 = 0
let lv0 = 0
let lv1 = 0
let lv = 0
let tl = -1
let td = 0
while i < ns
  let target = targets[i]
  let e = 0
  while e < 2
    let k = 2*i + e
    if e = 0
      let a0 = 0
      let a1 = vsup
      let vs1 = {{SLEW_LO_RISE}} * vsup
      let vs2 = {{SLEW_HI_RISE}} * vsup
      set dir = rise
    else
      let a0 = vsup
      let a1 = 0
      let vs1 = {{SLEW_HI_FALL}} * vsup
      let vs2 = {{SLEW_LO_FALL}} * vsup
      set dir = fall
    end
* two stages of one cell: a moves the way in does when the cell inverts and when it does not
    let wave[1] = a0
    let wave[3] = a0
    let wave[5] = a1
    let steps = 0
    let found = 0
    let reached = 1
    let r = 0.02 * target / ({{SLEW_HI_RISE}} - {{SLEW_LO_RISE}})
    let phase = 1
    let side = 0
    while steps < {{MAX_STEPS}}
      let wave[2] = r/10
      let wave[4] = r/10 + r
      alter @vin[pwl] = wave
      let tw = 1.1*r + 20*target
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
          let reached = 0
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
        let r = target / ({{SLEW_HI_RISE}} - {{SLEW_LO_RISE}})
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
* a buffer restores its edge: a slower ramp hardly slows it; past {{RAMP_MAX_SHARE}} target slews of
* ramp the member cannot make this slew (its edge at the last ramp is kept, reached = 0)
            if r > {{RAMP_MAX_SHARE}} * target
              let r = rlo
              let s = slo
              let reached = 0
              let found = 1
              break
            end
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
    if found = 1
* a's own DC levels with the input held at each end
      let dcw[1] = a0
      let dcw[3] = a0
      alter @vin[pwl] = dcw
      op
      let lv0 = v(a)
      let dcw[1] = a1
      let dcw[3] = a1
      alter @vin[pwl] = dcw
      op
      let lv1 = v(a)
      alter @vin[pwl] = wave
      let td = r/10
      let maxstep = target/100/{{MAXSTEP_DIVISOR}}
      if reached = 0
        let maxstep = s/100/{{MAXSTEP_DIVISOR}}
      end
      let tw = 1.1*r + 20*target
      let dbl = 0
      let settled = 0
      while dbl <= {{MAX_DOUBLINGS}}
        let tstop = tw
        destroy all
        let tl = -1
        tran $&maxstep $&tstop 0 $&maxstep
        let lv = lv0 + (lv1 - lv0) * lev[nlev-1]
        meas tran tl when v(a)=$&lv $dir=LAST
        if tl > 0
          let settled = 1
          break
        end
        let tw = 2*tw
        let dbl = dbl + 1
      end
      if settled = 0
        let found = 0
      end
    end
    if found = 1
      meas tran s trig v(a) val=$&vs1 $dir=LAST targ v(a) val=$&vs2 $dir=LAST
      echo "@@ $&k slew $&s"
      echo "@@ $&k reached $&reached"
      echo "@@ $&k ramp $&r"
      let m = 0
      while m < nlev
        let lv = lv0 + (lv1 - lv0) * lev[m]
        let tl = -1
        meas tran tl when v(a)=$&lv $dir=LAST
        let tl = tl - td
        echo "@@ $&k t$&m $&tl"
        let m = m + 1
      end
    else
      echo "Error: no ramp into {{CELL}} gave slew $&target s within {{MAX_STEPS}} transients (max_steps), or its edge did not reach the last level within {{MAX_DOUBLINGS}} doublings (max_doublings), at point $&k"
    end
    let e = e + 1
  end
  let i = i + 1
end
.endc
.end
