* A path gate of wudel verify (src/wudel/verify/PathGates.h) at transistor level: every gate of the
* path's netlist as the kit's cell subckt (the same netlist OpenSTA reads as OUT/work/paths/*.v,
* both written from one description), the extra inv_1 loads of each node included, side inputs
* tie1 / tie0 held by DC sources, y loaded by {{LOAD}} F besides its gates.
* Input a rises from t=0 and falls from t=HALF, along the edge shape the caller gives (an ideal
* ramp of the Liberty slew by default, or a real driver's normalized waveform); the output y must be
* flat over the last 10 % of each half (settled to its own DC level), else HALF doubles and the
* transient runs again (at most 8 times). Reports per input edge the delay from a's own input
* threshold crossing to y's output threshold crossing, and y's slew-threshold transition per y edge;
* y {{OUT_AFTER_RISE}}s after a rises.
* Runs alone with `ngspice -b`: replace each double-braced placeholder, then  ngspice -b path_net.sp
.lib {{COMBINED_LIB}} {{PROCESS}}
.include {{CELL_NETLIST}}
.temp {{TEMP}}
.option {{OPTIONS}}
VPWR vpwr 0 {{VDD}}
VGND vgnd 0 0
VTIE1 tie1 0 {{VDD}}
VTIE0 tie0 0 0
* Replaced before the first analysis by the edge list below (alter): this line only sets a's kind.
VA a 0 PWL(0 0 1 0)
{{INSTANCES}}
CY y 0 {{LOAD}}
.control
* Bounded by count, never by seconds: each analysis stops after {{MAX_TIMEPOINTS}} written points,
* and the points it served are flagged with that limit (src/wudel/spice/RetryPolicy.h).
stop after {{MAX_TIMEPOINTS}}
let vdd = {{VDD}}
let half = {{HALF_GUESS}}
* The input's PWL breakpoints go in as vectors, not as text: `$&` writes 6 digits, which on a
* millisecond window made half and half + a picosecond ramp the same breakpoint.
* wbase = [ t v  t v ... ]: the rising edge from t=0, then the falling edge with times from its own
* start; wshift is 1 on the falling edge's times, so that wave = wbase + half * wshift starts the
* fall at t = half, however often half doubles.
compose wbase values {{WAVE_BASE}}
compose wshift values {{WAVE_SHIFT}}
let wave = wbase
let tries = 0
let settled = 0
* made before the first analysis, in the const plot, so that they outlive `destroy all`
let fine = 0
let finestep = 0
while tries < 8
  let t1 = half
  let tstop = 2 * half
  let wave = wbase + half * wshift
  alter @va[pwl] = wave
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
  if abs(yh2 - yh1) < 0.005 * vdd
    if abs(yl2 - yl1) < 0.005 * vdd
      let settled = 1
      break
    end
  end
  let half = 2 * half
  let tries = tries + 1
  destroy all
end
if settled = 1
* The settling runs take maxstep = window/400, too coarse for a ps edge: rerun with 1/25 of the
* fastest of the output edges (measured on the coarse run) and the input edge's own slew
* ({{INPUT_FINE}} s between the slew thresholds).
  let s1 = -1
  let s2 = -1
  meas tran s1 trig v(y) val={{SLEW_LO_RISE}} rise=1 targ v(y) val={{SLEW_HI_RISE}} rise=1
  meas tran s2 trig v(y) val={{SLEW_HI_FALL}} fall=1 targ v(y) val={{SLEW_LO_FALL}} fall=1
  let fine = {{INPUT_FINE}}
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
* the print step follows the fine maxstep: a coarser tstep moved measured edges (see arc_nldm.sp)
    tran $&finestep $&tstop 0 $&finestep
  end
  meas tran tpd_in_rise trig v(a) val={{VIN_RISE}} rise=1 targ v(y) val={{VOUT_AFTER_RISE}} {{OUT_AFTER_RISE}}=1
  meas tran tpd_in_fall trig v(a) val={{VIN_FALL}} fall=1 targ v(y) val={{VOUT_AFTER_FALL}} {{OUT_AFTER_FALL}}=1
  meas tran slew_y_rise trig v(y) val={{SLEW_LO_RISE}} rise=1 targ v(y) val={{SLEW_HI_RISE}} rise=1
  meas tran slew_y_fall trig v(y) val={{SLEW_HI_FALL}} fall=1 targ v(y) val={{SLEW_LO_FALL}} fall=1
  echo "@@ 0 tpd_in_rise $&tpd_in_rise"
  echo "@@ 0 tpd_in_fall $&tpd_in_fall"
  echo "@@ 0 slew_y_rise $&slew_y_rise"
  echo "@@ 0 slew_y_fall $&slew_y_fall"
  echo "@@ 0 half $&half"
else
  echo "Error: output not settled after 8 doublings (tries)"
end
.endc
.end
