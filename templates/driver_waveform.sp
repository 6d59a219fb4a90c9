* Chain edges at one corner: the edge the library declared before the rule (src/wudel/edge/EdgeRule.h)
* chose it over the family of real drivers, now captured at the rule's slews and judged beside the
* rule's candidates (inv_1_chain in char/edge_rule.csv), never declared.
* For each index slew (Liberty slew, {{NSLEWS}} of them, largest first) and each edge of the receiving
* pin, the pin is the output of the second of two like stages of a chain of the kit's inv_1:
* stage 1 (xs1), driven by an ideal ramp of the slew, drives node n1; stage 2 (xs2), driven by n1,
* drives the pin. Each stage's load is real receiving gates and nothing else: f inv_1 inputs (xr1,
* xr2: one inv_1 with every device scaled by f, `alter @<device>[m]`, the same as f inv_1 in
* parallel), each loaded by {{FANOUT}} inv_1 inputs (xq1, xq2: an inv_1 scaled by {{FANOUT}} f), on
* their own supply. Real gates because below threshold a gate's input charge is mostly Miller charge
* that arrives late in the edge, and a real edge into the second stage because a stage's edge
* follows its input's: a ramp-driven inverter into a capacitor gives another shape of the same
* 20-80 % time (inv_1 at 0.35 V: 7-12 % apart in the next stage's delay). One family for every
* slew, its one parameter f continuous, so that neighbouring slews have neighbouring shapes (a bank
* of drivers and capacitors switched between slews did not: off-grid points 30-185 % off at 0.35 V).
* f is searched (f = 0, then a guess from slew ~ s0 (1 + f), doubling to a bracket, then Illinois
* regula falsi) until the 20-80 % time at the pin is within {{SLEW_TOL}} (relative) of the target,
* at most {{MAX_STEPS}} transients per edge. A target faster than the unloaded chain's edge (f = 0)
* keeps that edge and is reported with reached = 0: the characteriser compresses its time axis.
* Every crossing is the pin's last one in its direction ($dir=LAST): a fast ramp kicks the pin the
* wrong way and back through the first levels (Miller charge through both stages) before its edge.
* Each edge's window starts with the ramp at td; a probe's lasts until the pin has passed its upper
* slew threshold, the final run's until it has passed the last level, each doubling at most
* {{MAX_DOUBLINGS}} times (max_doublings).
* Reports, per point p = 2 * slew index + (0 rising pin, 1 falling pin):
*   fanout (f, read back from a scaled device), slew (s, 20-80 % time at the pin), reached (1/0), and
*   t0 .. t{{NLEVELS_M1}}: the times (s, from the ramp's start) at which the pin has completed each
*   fraction of its swing in {{LEVELS}} (the swing between its own DC levels, not the rails).
* Runs alone with `ngspice -b`: replace each double-braced placeholder, copy combined/spinit beside the deck as
* .spiceinit, then  ngspice -b driver_waveform.sp
.lib {{COMBINED_LIB}} {{PROCESS}}
.include {{CELL_NETLIST}}
.temp {{TEMP}}
.option {{OPTIONS}}
* the chain on its own supply, the receivers on theirs: both at VDD
VDD vdd 0 {{VDD}}
VRCV vrcv 0 {{VDD}}
VIN in 0 PWL(0 0 1 0)
{{CHAIN}}
.control
* Bounded by count, never by seconds: each analysis stops after {{MAX_TIMEPOINTS}} written points,
* and the points it served are flagged with that limit (src/wudel/spice/RetryPolicy.h).
stop after {{MAX_TIMEPOINTS}}
* vectors made before the first analysis live in the const plot and survive `destroy all`
* not `vdd`: inside a transient's plot that name is the node's voltage
let vsup = {{VDD}}
* targets: the 20-80 % time at the pin (Liberty slew x derate); ramps: the chain input's full swing
compose targets values {{TARGETS}} 0
compose ramps values {{RAMPS}} 0
compose lev values {{LEVELS}} 0
let ns = length(targets) - 1
let nlev = length(lev) - 1
* wave = [ 0 v0  td v0  t1 v1 ]: the chain's input edge
compose wave values 0 0 0 0 0 0
* dcw = [ 0 v  1 v ]: the chain's input held at one level, for the pin's DC levels
compose dcw values 0 0 1 0
let i = 0
let e = 0
let k = 0
let m = 0
let target = 0
let ramp = 0
let td = 0
let tw = 0
let tstop = 0
let maxstep = 0
let f = 0
let fq = 0
let fm = 0
let fqm = 0
let flo = 0
let fhi = 0
let slo = 0
let shi = 0
let flo0 = 0
let slo0 = 0
let s0 = 0
let s = -1
let steps = 0
let found = 0
let reached = 0
let settled = 0
let dbl = 0
let side = 0
let phase = 0
let lv = 0
let tl = -1
let a0 = 0
let a1 = 0
let p0 = 0
let p1 = 0
let vs1 = 0
let vs2 = 0
let fchk = 0
let i = ns - 1
while i >= 0
  let target = targets[i]
  let ramp = ramps[i]
  let e = 0
  while e < 2
    let k = 2*i + e
* e = 0: the pin rises; two inverting stages, so the chain's input rises too
* a0 -> a1 the chain's input, p0 -> p1 the pin; vs1 -> vs2 the pin's slew thresholds
    if e = 0
      let a0 = 0
      let a1 = vsup
      let p0 = 0
      let p1 = vsup
      let vs1 = {{SLEW_LO_RISE}} * vsup
      let vs2 = {{SLEW_HI_RISE}} * vsup
      set dir = rise
    else
      let a0 = vsup
      let a1 = 0
      let p0 = vsup
      let p1 = 0
      let vs1 = {{SLEW_HI_FALL}} * vsup
      let vs2 = {{SLEW_LO_FALL}} * vsup
      set dir = fall
    end
    let wave[1] = a0
    let wave[3] = a0
    let wave[5] = a1
    let td = ramp/10
    let tw = td + 2*ramp + 6*target
    let steps = 0
    let found = 0
    let reached = 1
    let f = 0
    let flo = 0
    let fhi = 0
    let slo = 0
    let shi = 0
    let side = 0
* 1: f = 0; 2: growing f to a bracket; 3: regula falsi
    let phase = 1
    while steps < {{MAX_STEPS}}
      let fq = {{FANOUT}}*f
* the devices are scaled by fm, never 0: at m = 0 the receivers' nodes float and the pin's DC
* levels (op, below) fail on a singular matrix (0.70 V, the unloaded chain)
      let fm = f
      if fm < 1e-6
        let fm = 1e-6
      end
      let fqm = {{FANOUT}}*fm
{{SCALE_LOAD}}
      let wave[2] = td
      let wave[4] = td + ramp
      alter @vin[pwl] = wave
* A probe runs until the pin has passed its upper slew threshold, at the final run's step (100 per
* target slew): at 40 the probe's slew and the final run's were 1.0 % apart (0.70 V, the slowest
* slew), past the check that the final slew is within twice the tolerance of the target.
      let settled = 0
      let dbl = 0
      while dbl <= {{MAX_DOUBLINGS}}
        let tstop = tw
        let maxstep = target/100/{{MAXSTEP_DIVISOR}}
        destroy all
        let s = -1
        tran $&maxstep $&tstop 0 $&maxstep
        meas tran s trig v(pin) val=$&vs1 $dir=LAST targ v(pin) val=$&vs2 $dir=LAST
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
* the unloaded chain is still too slow: keep its edge, compressed later
          let reached = 0
          let found = 1
          break
        end
        let slo = s
        let flo = 0
        let s0 = s
        if s >= target*(1 - {{SLEW_TOL}})
          let found = 1
          break
        end
        let phase = 2
* slew ~ s0 (1 + f): an inv_1's own drains weigh about one inv_1 input
        let f = target/s0 - 1
      else
        if abs(s/target - 1) <= {{SLEW_TOL}}
          let found = 1
          break
        end
* Illinois regula falsi on f (the slew is nearly linear in the load): when the same end of the
* bracket moves twice running, the other end's error is halved so that it moves too.
        if s < target
          let flo0 = flo
          let slo0 = slo
          let flo = f
          let slo = s
          if phase = 3
            if side = 1
              let shi = target + (shi - target)/2
            end
          end
          let side = 1
          if phase = 2
* still below: extrapolate the line through the last two points, 5 % past the target
            let f = f + (f - flo0) * 1.05 * (target - s) / (s - slo0)
          end
        else
          let fhi = f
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
          let f = flo + (fhi - flo) * (target - slo) / (shi - slo)
        end
        if f < 0
          let f = 0
        end
      end
    end
    if found = 1
* The pin's own DC levels at this load, the ends of the swing the levels divide: below threshold an
* inverter's levels fall short of the rails (0.25 V: by more than the last level's 0.1 %, so that a
* window doubling until the pin reached it ran into the time-point limit instead).
      let dcw[1] = a0
      let dcw[3] = a0
      alter @vin[pwl] = dcw
      op
      let p0 = v(pin)
      let dcw[1] = a1
      let dcw[3] = a1
      alter @vin[pwl] = dcw
      op
      let p1 = v(pin)
      alter @vin[pwl] = wave
* The final run: a fine step, over a window that doubles until the pin has passed its last level
* (the tail near the rail is long: the receivers' Miller charge returns through the driver), and the
* time at which the pin completes each level of its swing.
      let maxstep = target/100/{{MAXSTEP_DIVISOR}}
      if reached = 0
        let maxstep = s/100/{{MAXSTEP_DIVISOR}}
      end
      let tw = td + 2*ramp + 20*target
      let dbl = 0
      let settled = 0
      while dbl <= {{MAX_DOUBLINGS}}
        let tstop = tw
        destroy all
        let tl = -1
        tran $&maxstep $&tstop 0 $&maxstep
        let lv = p0 + (p1 - p0) * lev[nlev-1]
        meas tran tl when v(pin)=$&lv $dir=LAST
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
      meas tran s trig v(pin) val=$&vs1 $dir=LAST targ v(pin) val=$&vs2 $dir=LAST
* the scale the last run had, read back from a device: an alter that missed leaves no edge
      let fchk = @{{CHECK_DEVICE}}[m]
      echo "@@ $&k fanout $&fchk"
      echo "@@ $&k slew $&s"
      echo "@@ $&k reached $&reached"
      let m = 0
      while m < nlev
        let lv = p0 + (p1 - p0) * lev[m]
        let tl = -1
        meas tran tl when v(pin)=$&lv $dir=LAST
        let tl = tl - td
        echo "@@ $&k t$&m $&tl"
        let m = m + 1
      end
    else
      echo "Error: no load of the chain gave slew $&target s within {{MAX_STEPS}} steps (max_steps), or its edge did not reach the last level within {{MAX_DOUBLINGS}} doublings (max_doublings), at point $&k"
    end
    let e = e + 1
  end
  let i = i - 1
end
.endc
.end
