* The proof's four-cell path (sta/path4.v) at transistor level: nand3_2 -> xor2_1 -> a21oi_2 -> buf_8,
* each internal net with two inv_1 loads, side inputs held by DC sources (b=c=1, d=0, e=1, f=0).
* Input a rises at t=0 and falls at t=HALF; the output must be flat over the last 10 % of each half
* (settled to its own DC level), else HALF doubles and the transient runs again (at most 8 times).
* Reports per edge the 50 %-to-50 % delay a->y and the 20-80 % slew of y.
* Runs alone with `ngspice -b`: replace each double-braced placeholder, then  ngspice -b path_chain.sp
.lib {{COMBINED_LIB}} {{PROCESS}}
.include {{CELL_NETLIST}}
.temp {{TEMP}}
.option {{OPTIONS}}
VPWR vpwr 0 {{VDD}}
VGND vgnd 0 0
VB b 0 {{VDD}}
VC c 0 {{VDD}}
VD d 0 0
VE e 0 {{VDD}}
VF f 0 0
* Full-swing ramp {{RAMP}} s: the Liberty slew between the slew thresholds, scaled as the library defines.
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
* fastest of the output edges (measured on the coarse run) and the input ramp.
  let srise = -1
  let sfall = -1
  meas tran srise trig v(y) val={{SLEW_LO_RISE}} rise=1 targ v(y) val={{SLEW_HI_RISE}} rise=1
  meas tran sfall trig v(y) val={{SLEW_HI_FALL}} fall=1 targ v(y) val={{SLEW_LO_FALL}} fall=1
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
  meas tran yh2 find v(y) at=$&t1
  * at 0.999 of the window: `$&` writes 6 digits, and tstop written so rounds up past the
  * run's last point as often as not (`find at=` then fails as out of interval)
  let tlast = 0.999 * tstop
  meas tran yl2 find v(y) at=$&tlast
  meas tran tpd_rise trig v(a) val={{VIN_RISE}} rise=1 targ v(y) val={{VOUT_RISE}} rise=1
  meas tran tpd_fall trig v(a) val={{VIN_FALL}} fall=1 targ v(y) val={{VOUT_FALL}} fall=1
  meas tran slew_rise trig v(y) val={{SLEW_LO_RISE}} rise=1 targ v(y) val={{SLEW_HI_RISE}} rise=1
  meas tran slew_fall trig v(y) val={{SLEW_HI_FALL}} fall=1 targ v(y) val={{SLEW_LO_FALL}} fall=1
  let yhigh = yh2
  let ylow = yl2
  echo "@@ 0 tpd_rise $&tpd_rise"
  echo "@@ 0 tpd_fall $&tpd_fall"
  echo "@@ 0 slew_rise $&slew_rise"
  echo "@@ 0 slew_fall $&slew_fall"
  echo "@@ 0 half $&half"
  echo "@@ 0 yhigh $&yhigh"
  echo "@@ 0 ylow $&ylow"
else
  echo "Error: output not settled after 8 doublings (tries)"
end
.endc
.end
