* One Monte Carlo sample of the statistical path check's chain (sta/inv_chain5.v): five inv_1 in
* series, each internal net loaded by the next stage only, y loaded by {{LOAD}} F. Section
* {{SECTION}} (tt_mm: local mismatch, the statistical model of the LVF tables; tt: the nominal
* chain); the mismatch is drawn once per device when the netlist is read, from .option seed, so
* every transient below sees the same chip instance.
* Input a rises at t=0 and falls at t=HALF with the full-swing ramp of the Liberty slew; the
* output must be flat over the last 10 % of each half (settled to its own DC level), else HALF
* doubles and the transient runs again (at most 8 times).
* Reports the 50 %-to-50 % delay a->y for a rising (tpd_rise, y falls) and a falling a (tpd_fall).
* Runs alone with `ngspice -b`: replace each double-braced placeholder, then  ngspice -b mc_chain.sp
.lib {{COMBINED_LIB}} {{SECTION}}
.include {{CELL_NETLIST}}
.temp {{TEMP}}
.option seed={{SEED}}
.option {{OPTIONS}}
* time steps by truncation error, as the NLDM decks (spice/StepControl.h)
.option {{STEP_CONTROL}}
VPWR vpwr 0 {{VDD}}
VGND vgnd 0 0
VA a 0 PWL(0 0 {{RAMP}} {{VDD}} 1 {{VDD}})
{{INSTANCES}}
CY y 0 {{LOAD}}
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
  alter @va[pwl] = wave
  let tstep = tstop / 4000
  let maxstep = tstop / (100 * {{MAXSTEP_DIVISOR}})
  tran $&tstep $&tstop 0 $&maxstep
  let n1 = 0.9 * half
  let n2 = 1.9 * half
  meas tran yl1 find v(y) at=$&n1
  meas tran yl2 find v(y) at=$&t1
  meas tran yh1 find v(y) at=$&n2
  * at 0.999 of the window: `$&` writes 6 digits, and tstop written so rounds up past the
  * run's last point as often as not (`find at=` then fails as out of interval)
  let tlast = 0.999 * tstop
  meas tran yh2 find v(y) at=$&tlast
  if abs(yl2 - yl1) < 0.005 * vdd
    if abs(yh2 - yh1) < 0.005 * vdd
      let settled = 1
      break
    end
  end
  let half = 2 * half
  let tries = tries + 1
  destroy all
end
if settled = 1
* The settling runs take maxstep = window/400, too coarse for the edges: rerun with 1/25 of the
* fastest of the output edges (measured on the coarse run) and the input ramp.
  let srise = -1
  let sfall = -1
  meas tran srise trig v(y) val={{SLEW_LO}} rise=1 targ v(y) val={{SLEW_HI}} rise=1
  meas tran sfall trig v(y) val={{SLEW_HI}} fall=1 targ v(y) val={{SLEW_LO}} fall=1
  let fine = ramp
  if srise > 0
    if srise < fine
      let fine = srise
    end
  end
  if sfall > 0
    if sfall < fine
      let fine = sfall
    end
  end
  let finestep = fine / (25 * {{MAXSTEP_DIVISOR}})
  if finestep < maxstep
    destroy all
* the print step follows the fine maxstep: a coarser tstep moved measured edges (see arc_nldm.sp)
    tran $&finestep $&tstop 0 $&finestep
  end
  meas tran tpd_rise trig v(a) val={{VMID}} rise=1 targ v(y) val={{VMID}} fall=1
  meas tran tpd_fall trig v(a) val={{VMID}} fall=1 targ v(y) val={{VMID}} rise=1
  echo "@@ 0 tpd_rise $&tpd_rise"
  echo "@@ 0 tpd_fall $&tpd_fall"
  echo "@@ 0 half $&half"
else
  echo "Error: output not settled after 8 doublings (tries)"
end
.endc
.end
