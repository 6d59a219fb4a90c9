* Driver waveforms at one corner: the input edges the NLDM tables of input_waveform: driver are
* measured with, and that the library declares (normalized_driver_waveform).
* For each index slew (Liberty slew, {{NSLEWS}} of them, largest first) and each edge of the receiving
* pin, the pin is the output of the second of two like stages of a fanout-4 chain of the kit's cells:
* stage 1, driven by an ideal ramp of the slew, is a kit inverter whose node (na) carries the stage-2
* inverter's input, three more inv_1 inputs and a linear capacitor; stage 2, the same inverter,
* drives the pin, which carries a receiving inv_1 (itself loaded by four inv_1), three more inv_1
* inputs and the same capacitor. Real gates are the load because below threshold a gate's input
* charge is mostly Miller charge that arrives late in the edge, and the driver's own input is a
* real edge because a stage's edge follows its input's: a ramp-driven inverter or a capacitor-loaded
* one gives a differently shaped edge of the same 20-80 % time (inv_1 at 0.35 V: 7-12 % apart in
* the next stage's delay). The inverter is the weakest of the bank (inv_1, 2, 4, 8, 16, each behind
* switch resistors) whose edge with no capacitor is not slower than the target; then the capacitor
* (the rest of the fanout and wire) is searched (doubling to a bracket, then Illinois regula
* falsi) until the 20-80 % time at the pin is within {{SLEW_TOL}} (relative) of the target, at most
* {{MAX_STEPS}} transients per edge. A target faster than the strongest inverter's edge keeps that
* edge (no capacitor) and is reported with reached = 0: the characteriser compresses its time axis.
* Each edge's window starts with the driver's input ramp at td; a probe's lasts until the pin has
* passed its upper slew threshold, the final run's until it has passed the last level, each
* doubling at most {{MAX_DOUBLINGS}} times (max_doublings).
* Reports, per point p = 2 * slew index + (0 rising pin, 1 falling pin):
*   bank (1..5), cp (F), slew (s, 20-80 % time at the pin), reached (1/0), and t0 .. t{{NLEVELS_M1}}:
*   the times (s, from the driver's input edge start) at which the pin has completed each fraction
*   of its swing in {{LEVELS}}.
* Run by hand: replace each double-braced placeholder, copy combined/spinit beside the deck as
* .spiceinit, then  ngspice -b driver_waveform.sp
.lib {{COMBINED_LIB}} {{PROCESS}}
.include {{CELL_NETLIST}}
.temp {{TEMP}}
.option {{OPTIONS}}
* the receiving gates on their own supply, the driver bank on its own: both at VDD
VDD vdd 0 {{VDD}}
VDR vdr 0 {{VDD}}
VIN in 0 PWL(0 0 1 0)
* a closed switch is 1 mohm, an open one 1 Tohm; member k of each bank is inv_1, 2, 4, 8, 16
* stage 1: member k drives na
XA1 in 0 0 vdr vdr a1 sky130_fd_sc_hd__inv_1
XA2 in 0 0 vdr vdr a2 sky130_fd_sc_hd__inv_2
XA3 in 0 0 vdr vdr a3 sky130_fd_sc_hd__inv_4
XA4 in 0 0 vdr vdr a4 sky130_fd_sc_hd__inv_8
XA5 in 0 0 vdr vdr a5 sky130_fd_sc_hd__inv_16
RA1 a1 na 1e12
RA2 a2 na 1e12
RA3 a3 na 1e12
RA4 a4 na 1e12
RA5 a5 na 1e12
CA na 0 1e-18
XAO1 na 0 0 vdd vdd ao1 sky130_fd_sc_hd__inv_1
XAO2 na 0 0 vdd vdd ao2 sky130_fd_sc_hd__inv_1
XAO3 na 0 0 vdd vdd ao3 sky130_fd_sc_hd__inv_1
* stage 2: member k, its input switched to na, drives the pin
RI1 na i1 1e12
RI2 na i2 1e12
RI3 na i3 1e12
RI4 na i4 1e12
RI5 na i5 1e12
XD1 i1 0 0 vdr vdr d1 sky130_fd_sc_hd__inv_1
XD2 i2 0 0 vdr vdr d2 sky130_fd_sc_hd__inv_2
XD3 i3 0 0 vdr vdr d3 sky130_fd_sc_hd__inv_4
XD4 i4 0 0 vdr vdr d4 sky130_fd_sc_hd__inv_8
XD5 i5 0 0 vdr vdr d5 sky130_fd_sc_hd__inv_16
RS1 d1 pin 1e12
RS2 d2 pin 1e12
RS3 d3 pin 1e12
RS4 d4 pin 1e12
RS5 d5 pin 1e12
CP pin 0 1e-18
XR pin 0 0 vdd vdd rx sky130_fd_sc_hd__inv_1
XF1 rx 0 0 vdd vdd f1 sky130_fd_sc_hd__inv_1
XF2 rx 0 0 vdd vdd f2 sky130_fd_sc_hd__inv_1
XF3 rx 0 0 vdd vdd f3 sky130_fd_sc_hd__inv_1
XF4 rx 0 0 vdd vdd f4 sky130_fd_sc_hd__inv_1
XO1 pin 0 0 vdd vdd o1 sky130_fd_sc_hd__inv_1
XO2 pin 0 0 vdd vdd o2 sky130_fd_sc_hd__inv_1
XO3 pin 0 0 vdd vdd o3 sky130_fd_sc_hd__inv_1
.control
* Bounded by count, never by seconds: each analysis stops after {{MAX_TIMEPOINTS}} written points,
* and the points it served are flagged with that limit (src/wudel/spice/RetryPolicy.h).
stop after {{MAX_TIMEPOINTS}}
* vectors made before the first analysis live in the const plot and survive `destroy all`
* not `vdd`: inside a transient's plot that name is the node's voltage
let vsup = {{VDD}}
* targets: the 20-80 % time at the pin (Liberty slew x derate); ramps: the driver input's full swing
compose targets values {{TARGETS}} 0
compose ramps values {{RAMPS}} 0
compose lev values {{LEVELS}} 0
let ns = length(targets) - 1
let nlev = length(lev) - 1
* wave = [ 0 v0  td v0  t1 v1 ]: the driver's input edge
compose wave values 0 0 0 0 0 0
let bank = 1
let nbank = 5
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
let c = 0
let clo = 0
let chi = 0
let slo = 0
let shi = 0
let s = -1
let steps = 0
let found = 0
let reached = 0
let settled = 0
let dbl = 0
let side = 0
let lv = 0
let tl = -1
let a0 = 0
let a1 = 0
let p0 = 0
let p1 = 0
let phase = 0
let clo0 = 0
let slo0 = 0
compose bk values 1 1
* the input held at one level, for the pin's DC levels
compose dc values 0 0 1 0
* the bank's strengths (inv_1 .. inv_16)
compose strength values 1 2 4 8 16
let cval = 0
let c0 = 0
let vs1 = 0
let vs2 = 0
let tstart = 0
* Slews largest first: the weakest driver that reaches a slew can only get stronger as slews shrink
* (bk: the bank member each edge has reached so far).
let i = ns - 1
while i >= 0
  let target = targets[i]
  let ramp = ramps[i]
  let e = 0
  while e < 2
    let k = 2*i + e
* e = 0: the pin rises, and so does the ramp (two inverting stages)
* a0 -> a1 the driver's input, p0 -> p1 the pin; vs1 -> vs2 the pin's slew thresholds
    if e = 0
      let a0 = 0
      let a1 = vsup
      let p0 = 0
      let p1 = vsup
      let vs1 = {{SLEW_LO_RISE}} * vsup
      let vs2 = {{SLEW_HI_RISE}} * vsup
    else
      let a0 = vsup
      let a1 = 0
      let p0 = vsup
      let p1 = 0
      let vs1 = {{SLEW_HI_FALL}} * vsup
      let vs2 = {{SLEW_LO_FALL}} * vsup
    end
    let wave[1] = a0
    let wave[3] = a0
    let wave[5] = a1
    let td = ramp/10
    let tw = td + 2*ramp + 8*target
    let steps = 0
    let found = 0
    let reached = 1
    let c = 0
    let clo = 0
    let chi = 0
    let slo = 0
    let shi = 0
    let side = 0
    let bank = bk[e]
* 1: the bank, weakest first, each with cp = 0; 2: doubling cp to a bracket; 3: regula falsi
    let phase = 1
    while steps < {{MAX_STEPS}}
      alter ra1 = 1e12
      alter ri1 = 1e12
      alter rs1 = 1e12
      alter ra2 = 1e12
      alter ri2 = 1e12
      alter rs2 = 1e12
      alter ra3 = 1e12
      alter ri3 = 1e12
      alter rs3 = 1e12
      alter ra4 = 1e12
      alter ri4 = 1e12
      alter rs4 = 1e12
      alter ra5 = 1e12
      alter ri5 = 1e12
      alter rs5 = 1e12
      if bank = 1
        alter ra1 = 1e-3
        alter ri1 = 1e-3
        alter rs1 = 1e-3
      end
      if bank = 2
        alter ra2 = 1e-3
        alter ri2 = 1e-3
        alter rs2 = 1e-3
      end
      if bank = 3
        alter ra3 = 1e-3
        alter ri3 = 1e-3
        alter rs3 = 1e-3
      end
      if bank = 4
        alter ra4 = 1e-3
        alter ri4 = 1e-3
        alter rs4 = 1e-3
      end
      if bank = 5
        alter ra5 = 1e-3
        alter ri5 = 1e-3
        alter rs5 = 1e-3
      end
      let cval = c + 1e-18
      alter ca cval
      alter cp cval
      let wave[2] = td
      let wave[4] = td + ramp
      alter @vin[pwl] = wave
* A probe runs until the pin has passed its upper slew threshold: 40 steps per target slew
* place that crossing well within the tolerance. An edge far slower than the target (a weak
* driver, or no driver fast enough at this VDD) doubles the window: the step then grows with it,
* at most 800 per window.
      let settled = 0
      let dbl = 0
      while dbl <= {{MAX_DOUBLINGS}}
        let tstop = tw
        let maxstep = target/40/{{MAXSTEP_DIVISOR}}
        if tw/800/{{MAXSTEP_DIVISOR}} > maxstep
          let maxstep = tw/800/{{MAXSTEP_DIVISOR}}
        end
        destroy all
        let s = -1
        tran $&maxstep $&tstop 0 $&maxstep
        meas tran s trig v(pin) val=$&vs1 cross=1 targ v(pin) val=$&vs2 cross=1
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
        if s <= target*(1 + {{SLEW_TOL}})
          let slo = s
          let clo = 0
          if s >= target*(1 - {{SLEW_TOL}})
            let found = 1
            break
          end
          let phase = 2
* slew ~ s (1 + cp / c0), c0 ~ 10 fF per inv_1 of the driver (its drains and four gates)
          let c0 = 10e-15 * strength[bank - 1]
          let c = c0 * (target/s - 1)
        else
          if bank < nbank
            let bank = bank + 1
          else
* the strongest driver unloaded is still too slow: keep its edge, compressed later
            let reached = 0
            let found = 1
            break
          end
        end
      else
        if abs(s/target - 1) <= {{SLEW_TOL}}
          let found = 1
          break
        end
* Illinois regula falsi on cp (the slew is nearly linear in the load): when the same end of the
* bracket moves twice running, the other end's error is halved so that it moves too.
        if s < target
          let clo0 = clo
          let slo0 = slo
          let clo = c
          let slo = s
          if phase = 3
            if side = 1
              let shi = target + (shi - target)/2
            end
          end
          let side = 1
          if phase = 2
* still below: extrapolate the line through the last two points, 5 % past the target
            let c = c + (c - clo0) * 1.05 * (target - s) / (s - slo0)
          end
        else
          let chi = c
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
          let c = clo + (chi - clo) * (target - slo) / (shi - slo)
        end
        if c < 0
          let c = 0
        end
      end
    end
    let bk[e] = bank
    if found = 1
* The final run: a fine step, over a window that doubles until the pin has passed its last level
* (the tail near the rail is long: the receiver's Miller charge returns through the driver), and the
* time at which the pin completes each level of its swing. The levels are fractions of the pin's own
* swing between its DC levels before and after the edge: below threshold an inverter's output
* stops short of the rail (inv_8 at 0.35 V: 0.9 mV, 0.26 % of VDD), so 99.9 % of the rails is never
* reached.
      let dc[1] = a0
      let dc[3] = a0
      alter @vin[pwl] = dc
      op
      let p0 = v(pin)
      let dc[1] = a1
      let dc[3] = a1
      alter @vin[pwl] = dc
      op
      let p1 = v(pin)
      destroy all
      alter @vin[pwl] = wave
      let maxstep = target/100/{{MAXSTEP_DIVISOR}}
      if reached = 0
        let maxstep = s/100/{{MAXSTEP_DIVISOR}}
      end
* the window starts from the edge found, not the target: an unreachable target's edge is slower
      let tw = td + 2*ramp + 20*target
      if s > target
        let tw = td + 2*ramp + 20*s
      end
      let dbl = 0
      let settled = 0
      while dbl <= {{MAX_DOUBLINGS}}
        let tstop = tw
        destroy all
        let tl = -1
        tran $&maxstep $&tstop 0 $&maxstep
        let lv = p0 + (p1 - p0) * lev[nlev-1]
        meas tran tl when v(pin)=$&lv cross=1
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
      meas tran s trig v(pin) val=$&vs1 cross=1 targ v(pin) val=$&vs2 cross=1
      echo "@@ $&k bank $&bank"
      echo "@@ $&k cp $&c"
      echo "@@ $&k slew $&s"
      echo "@@ $&k reached $&reached"
      let m = 0
      while m < nlev
        let lv = p0 + (p1 - p0) * lev[m]
        let tl = -1
        meas tran tl when v(pin)=$&lv cross=1
        let tl = tl - td
        echo "@@ $&k t$&m $&tl"
        let m = m + 1
      end
    else
      echo "Error: no driver of the bank gave slew $&target s within {{MAX_STEPS}} steps (max_steps), or its edge did not reach the last level within {{MAX_DOUBLINGS}} doublings (max_doublings), at point $&k"
    end
    let e = e + 1
  end
  let i = i - 1
end
.endc
.end
