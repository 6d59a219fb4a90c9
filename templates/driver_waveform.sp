* Driver waveforms at one corner: the input edges the NLDM tables of input_waveform: driver are
* measured with, and that the library declares (normalized_driver_waveform).
* For each index slew (Liberty slew, {{NSLEWS}} of them, largest first) and each edge of the receiving
* pin, a kit inverter drives the pin: its own input is an ideal ramp of the same slew (in a chain of
* like stages each stage's input is about as slow as its output), its output carries a linear
* capacitor cp (the rest of its fanout and wire) and the input of a receiving inv_1, whose output
* drives four inv_1 inputs (a fanout-4 stage, so that the pin's Miller charge is a real gate's).
* The driver is the weakest of the bank (inv_1, 2, 4, 8, 16, through switch resistors) whose
* unloaded edge (cp = 0) is not slower than the target; then cp is searched (doubling to a bracket,
* then regula falsi) until the 20-80 % time at the pin is within {{SLEW_TOL}} (relative) of the
* target, at most {{MAX_STEPS}} transients per edge. A target faster than the strongest driver's
* unloaded edge keeps that edge (cp = 0) and is reported with reached = 0: the characteriser
* compresses its time axis to the target.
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
XD1 in 0 0 vdr vdr d1 sky130_fd_sc_hd__inv_1
XD2 in 0 0 vdr vdr d2 sky130_fd_sc_hd__inv_2
XD3 in 0 0 vdr vdr d3 sky130_fd_sc_hd__inv_4
XD4 in 0 0 vdr vdr d4 sky130_fd_sc_hd__inv_8
XD5 in 0 0 vdr vdr d5 sky130_fd_sc_hd__inv_16
* a closed switch is 1 mohm, an open one 1 Tohm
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
* e = 0: the pin rises, so the driver's input falls
* a0 -> a1 the driver's input, p0 -> p1 the pin; vs1 -> vs2 the pin's slew thresholds
    if e = 0
      let a0 = vsup
      let a1 = 0
      let p0 = 0
      let p1 = vsup
      let vs1 = {{SLEW_LO_RISE}} * vsup
      let vs2 = {{SLEW_HI_RISE}} * vsup
    else
      let a0 = 0
      let a1 = vsup
      let p0 = vsup
      let p1 = 0
      let vs1 = {{SLEW_HI_FALL}} * vsup
      let vs2 = {{SLEW_LO_FALL}} * vsup
    end
    let wave[1] = a0
    let wave[3] = a0
    let wave[5] = a1
    let td = ramp/10
    let tw = td + 2*ramp + 4*target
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
      alter rs1 = 1e12
      alter rs2 = 1e12
      alter rs3 = 1e12
      alter rs4 = 1e12
      alter rs5 = 1e12
      if bank = 1
        alter rs1 = 1e-3
      end
      if bank = 2
        alter rs2 = 1e-3
      end
      if bank = 3
        alter rs3 = 1e-3
      end
      if bank = 4
        alter rs4 = 1e-3
      end
      if bank = 5
        alter rs5 = 1e-3
      end
      let cval = c + 1e-18
      alter cp cval
      let wave[2] = td
      let wave[4] = td + ramp
      alter @vin[pwl] = wave
* A probe runs until the pin has passed its upper slew threshold: 40 steps per target slew
* place that crossing well within the tolerance.
      let settled = 0
      let dbl = 0
      while dbl <= {{MAX_DOUBLINGS}}
        let tstop = tw
        let maxstep = target/40/{{MAXSTEP_DIVISOR}}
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
* slew ~ s (1 + cp / c0), c0 ~ 3 fF per inv_1 of the driver (its own drains and the pin)
          let c0 = 3e-15 * strength[bank - 1]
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
