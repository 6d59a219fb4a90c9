* One sensitised path of a mapped multiplier (wudel mult's 4x4 check) at transistor level: every
* gate of yosys/map_mult.tcl's netlist as the kit's cell subckt, every output port loaded by
* {{LOAD}} F, the other inputs held by DC sources at the vector that lets the edge through the path
* OpenSTA reports. Input {{IN}} rises at t=0 and falls at t=HALF; the output {{OUT}} must be flat
* over the last 10 % of each half (settled to its own DC level), else HALF doubles and the transient
* runs again (at most 8 times). Reports the 50 %-to-50 % delay {{IN}} -> {{OUT}} per input edge
* (the output edge that follows an input rise is {{OUT_AFTER_RISE}}) and each side input's largest
* excursion from its level at t = 0.
* Runs alone with `ngspice -b`: replace each double-braced placeholder, then  ngspice -b mult_path.sp
.lib {{COMBINED_LIB}} {{PROCESS}}
.include {{CELL_NETLIST}}
.temp {{TEMP}}
.option {{OPTIONS}}
VPWR vpwr 0 {{VDD}}
VGND vgnd 0 0
{{SOURCES}}
* Full-swing ramp {{RAMP}} s: the Liberty slew between the slew thresholds, scaled as the library defines.
VIN {{IN}} 0 PWL(0 0 {{RAMP}} {{VDD}} 1 {{VDD}})
{{INSTANCES}}
{{LOADS}}
.control
* Bounded by count, never by seconds: each analysis stops after {{MAX_TIMEPOINTS}} written points,
* and the points it served are flagged with that limit (src/wudel/spice/RetryPolicy.h).
stop after {{MAX_TIMEPOINTS}}
let vdd = {{VDD}}
let half = {{HALF_GUESS}}
let ramp = {{RAMP}}
* The input's PWL breakpoints go in as a vector, not as text: `$&` writes 6 digits, which on a
* millisecond window made half and half + a picosecond ramp the same breakpoint.
* wave = [ 0 0  ramp vdd  t1 vdd  t2 0 ]: a rises from 0, falls at t1 = half
compose wave values 0 0 {{RAMP}} {{VDD}} 0 {{VDD}} 0 0
let tries = 0
let settled = 0
* made before the first analysis, in the const plot, so that they outlive `destroy all`
let fine = 0
let finestep = 0
while tries < 8
  let t1 = half
  let t2 = half + ramp
  let tstop = 2 * half
  let wave[4] = t1
  let wave[6] = t2
  alter @vin[pwl] = wave
  let tstep = tstop / 4000
  let maxstep = tstop / (400 * {{MAXSTEP_DIVISOR}})
  tran $&tstep $&tstop 0 $&maxstep
  let n1 = 0.9 * half
  let n2 = 1.9 * half
  meas tran yh1 find v({{OUT}}) at=$&n1
  meas tran yh2 find v({{OUT}}) at=$&t1
  meas tran yl1 find v({{OUT}}) at=$&n2
  * at 0.999 of the window: `$&` writes 6 digits, and tstop written so rounds up past the
  * run's last point as often as not (`find at=` then fails as out of interval)
  let tlast = 0.999 * tstop
  meas tran yl2 find v({{OUT}}) at=$&tlast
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
* fastest of the output edges (measured on the coarse run) and the input ramp.
  let s1 = -1
  let s2 = -1
  meas tran s1 trig v({{OUT}}) val={{SLEW_LO}} rise=1 targ v({{OUT}}) val={{SLEW_HI}} rise=1
  meas tran s2 trig v({{OUT}}) val={{SLEW_HI}} fall=1 targ v({{OUT}}) val={{SLEW_LO}} fall=1
  let fine = ramp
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
  meas tran tpd_in_rise trig v({{IN}}) val={{VIN_RISE}} rise=1 targ v({{OUT}}) val={{VOUT_AFTER_RISE}} {{OUT_AFTER_RISE}}=1
  meas tran tpd_in_fall trig v({{IN}}) val={{VIN_FALL}} fall=1 targ v({{OUT}}) val={{VOUT_AFTER_FALL}} {{OUT_AFTER_FALL}}=1
  echo "@@ 0 tpd_in_rise $&tpd_in_rise"
  echo "@@ 0 tpd_in_fall $&tpd_in_fall"
* The side inputs of the path's gates: how far each moves from its level at t = 0 while the input
* rises and falls (a hazard lets the edge take another route; the check bounds it).
{{SIDE_LEVELS}}
  echo "@@ 0 half $&half"
else
  echo "Error: output not settled after 8 doublings (tries)"
end
.endc
.end
