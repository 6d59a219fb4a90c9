* Stop time of one timing arc at one corner, found in one ngspice process.
* At the slowest grid point (largest slew, largest load) each output edge runs on its own from the
* cell's DC state: the related input rises (then, in a second run, falls) at td; the output is
* "settled" when, at the end of the window th, it is within {{SETTLE_TOL}} V of the cell's own DC
* output level for the new input state (not the rail).
* th doubles from {{T0}} until settled, then {{BISECTIONS}} bisection steps shrink it; the smallest
* settled th is reported. Same circuit, window and step control as arc_nldm.sp.
* Runs alone with `ngspice -b`: replace each double-braced placeholder, copy combined/spinit beside the deck as
* .spiceinit, then  ngspice -b arc_settle.sp
.lib {{COMBINED_LIB}} {{PROCESS}}
.include {{CELL_NETLIST}}
.temp {{TEMP}}
.option {{OPTIONS}}
.option {{STEP_CONTROL}}
VDD vdd 0 {{VDD}}
VIN {{IN_NODE}} 0 PWL(0 0 1 0)
{{SIDE_SOURCES}}
{{INSTANCE}}
CL {{OUT_NODE}} 0 {{LOAD}}
.control
* Bounded by count, never by seconds: each analysis stops after {{MAX_TIMEPOINTS}} written points,
* and the points it served are flagged with that limit (src/wudel/spice/RetryPolicy.h).
stop after {{MAX_TIMEPOINTS}}
* vectors made before the first analysis live in the const plot and survive `destroy all`
let vlo = 0
* The input's PWL breakpoints go in as vectors, not as text: `$&` writes 6 digits, which on a
* millisecond window (0.25 V) made td and td + a picosecond ramp the same breakpoint.
* rwave = [ 0 0  td 0  t1 VDD ]: the input rises at td; fwave = [ 0 VDD  td VDD  t2 0 ] falls at td
compose rwave values 0 0 0 0 0 {{VDD}}
compose fwave values 0 {{VDD}} 0 {{VDD}} 0 0
* a failed `find` leaves these at -1, which never counts as settled
let y1 = -1
let y2 = -1
* the transient runs 1 % past the end of the window so that `find at=th` never falls off it
let tsim = 0
let vhi = 0
let tol = {{SETTLE_TOL}}
let th = {{T0}}
let lo = 0
let hi = 0
let nb = 0
let it = 0
let td = 0
let tstep = 0
let maxstep = 0
let t1 = 0
let t2 = 0
let e1 = 0
let e2 = 0
alter @vin[pwl] = [ 0 0 1 0 ]
op
let vlo = v({{OUT_NODE}})
alter @vin[pwl] = [ 0 {{VDD}} 1 {{VDD}} ]
op
let vhi = v({{OUT_NODE}})
while it < {{MAX_DOUBLINGS}} + {{BISECTIONS}}
  let td = th/100
  let tsim = 1.01*th
  let tstep = th/2000
  let maxstep = th/100/{{MAXSTEP_DIVISOR}}
  let t1 = td + {{RISE_RAMP}}
  let t2 = td + {{FALL_RAMP}}
  let rwave[2] = td
  let rwave[4] = t1
  let fwave[2] = td
  let fwave[4] = t2
  alter @vin[pwl] = rwave
  let y1 = -1
  tran $&tstep $&tsim 0 $&maxstep
  meas tran y1 find v({{OUT_NODE}}) at=$&th
  let e1 = abs(y1 - vhi)
  destroy all
  alter @vin[pwl] = fwave
  let y2 = -1
  tran $&tstep $&tsim 0 $&maxstep
  meas tran y2 find v({{OUT_NODE}}) at=$&th
  let e2 = abs(y2 - vlo)
  destroy all
  if e1 < tol
    if e2 < tol
      let hi = th
    else
      let lo = th
    end
  else
    let lo = th
  end
  if hi = 0
    let th = 2*th
  else
    if nb >= {{BISECTIONS}}
      break
    end
    let th = (lo + hi)/2
    let nb = nb + 1
  end
  let it = it + 1
end
if hi > 0
  echo "@@ 0 tstop $&hi"
else
  echo "Error: output not settled within {{MAX_DOUBLINGS}} doublings (max_doublings) and {{BISECTIONS}} bisections"
  echo "@@ 0 tstop"
end
echo "@@ 0 vlo $&vlo"
echo "@@ 0 vhi $&vhi"
.endc
.end
