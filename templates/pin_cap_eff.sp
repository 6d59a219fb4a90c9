* Delay-equivalent input pin capacitance of {{CELL}} at VDD {{VDD}} V ({{PROCESS}}, {{TEMP}} C): the
* lumped capacitance per receiving pin that gives a driver the delay it has driving real gates
* (src/wudel/char/EffectiveCapacitance.h has the method and why).
* For every input pin k, three copies of one driver (a kit inv_1) share the source vdrv:
*   xd<k>  drives, through the 0 V probe vq<k>, node p<k>: {{FANOUT}} instances of the cell on pin k, the
*          other inputs at levels that let pin k switch the output, every output of each instance
*          loaded with {{LOAD_INVERTERS}} inv_1 inputs (whose own outputs are open);
*   xdr<k> drives node lr<k> loaded by capacitor cr<k> only (the search for the rising pin),
*   xdf<k> drives node lf<k> loaded by capacitor cf<k> only (the search for the falling pin).
* vdrv is an ideal ramp of Liberty slew {{DRIVER_SLEW}} s (full swing {{RAMP}} s): it rises at td (every
* receiving node falls: fall_capacitance) and falls at th (they rise: rise_capacitance).
* 1. Window: th doubles from {{T0}} s, at most {{MAX_DOUBLINGS}} times, until every node listed in the
*    checks below is within {{SETTLE_TOL}} V of its DC level at the end of both halves.
* 2. Start: each lumped capacitor takes the charge the real receivers drew through vq<k> from the edge's
*    start to p<k>'s 50 % crossing, over VDD/2 (the charge a lumped capacitor holds there).
* 3. Search: per step one transient over the window (maxstep 1/25 of the fastest real receiving edge
*    of the settled run; the ramp only when no edge was measured: its corners are breakpoints, and a
*    fast ramp into a slow corner, 0.1 ns at 0.40 V, would otherwise ask for millions of points)
*    measures the driver's delay (input threshold to output threshold) on p<k>, lr<k>, lf<k>; each
*    capacitor whose delay is not within {{REL_TOL}} of the real one moves by a secant step (the first
*    step, or a non-increasing secant, scales it by real/lumped delay), bounded to /4 .. x4 per step.
*    At most {{MAX_STEPS}} transients; a capacitor not within the tolerance then is flagged (max_steps).
* Point 2k reports pin k's rising edge, 2k+1 its falling edge: cap (F, per receiving pin), delay (s,
* the real one), slew (s, the real pin's slew_lower..upper time x derate), lumped_slew, steps.
* Runs alone with `ngspice -b`: replace each double-braced placeholder, copy combined/spinit beside the deck as
* .spiceinit, then  ngspice -b pin_cap_eff.sp
.lib {{COMBINED_LIB}} {{PROCESS}}
.include {{CELL_NETLIST}}
.temp {{TEMP}}
.option {{OPTIONS}}
VDD vdd 0 {{VDD}}
VDRV drv 0 PWL(0 0 1 0)
{{CIRCUITS}}
.control
* Bounded by count, never by seconds: each analysis stops after {{MAX_TIMEPOINTS}} written points,
* and the points it served are flagged with that limit (src/wudel/spice/RetryPolicy.h).
stop after {{MAX_TIMEPOINTS}}
* vectors made before the first analysis live in the const plot and survive `destroy all`
let div = {{MAXSTEP_DIVISOR}}
let vdd = {{VDD}}
let vhalf = vdd/2
let ramp = {{RAMP}}
let tol = {{SETTLE_TOL}}
let reltol = {{REL_TOL}}
* The source's breakpoints go in as a vector, not as text: `$&` writes 6 digits.
* wave = [ 0 0  td 0  td+ramp VDD  th VDD  th+ramp 0 ]
compose wave values 0 0 0 0 0 {{VDD}} 0 {{VDD}} 0 0
let th = {{T0}}
let td = 0
let tend = 0
let tsim = 0
let tstep = 0
let maxstep = 0
let fine = 0
let it = 0
let settled = 0
let step = 0
let busy = 0
let m = 0
let cn = 0
let slope = 0
{{INIT}}
* DC levels of the checked nodes with the drivers' input low, then high
alter @vdrv[pwl] = [ 0 0 1 0 ]
op
{{DC_LOW}}
alter @vdrv[pwl] = [ 0 {{VDD}} 1 {{VDD}} ]
op
{{DC_HIGH}}
destroy all
while it < {{MAX_DOUBLINGS}}
  let td = th/100
  let tend = 2*th
  let tsim = 1.01*tend
  let tstep = th/2000
  let maxstep = th/200/div
  let wave[2] = td
  let wave[4] = td + ramp
  let wave[6] = th
  let wave[8] = th + ramp
  alter @vdrv[pwl] = wave
  tran $&tstep $&tsim 0 $&maxstep
  let settled = 1
{{SETTLE_CHECKS}}
  if settled = 1
    break
  end
  destroy all
  let th = 2*th
  let it = it + 1
end
if settled = 1
* the start values and the fine step, from the settled run
  let fine = 1e30
{{START}}
  if fine > 1e29
    let fine = ramp
  end
  let fine = fine/25/div
  destroy all
  let busy = 1
  while step < {{MAX_STEPS}}
{{ALTERS}}
    tran $&fine $&tsim 0 $&fine
    let step = step + 1
    let busy = 0
{{STEP}}
    if busy = 0
      break
    end
    destroy all
  end
{{REPORT}}
else
  echo "Error: the receiving nodes did not settle within {{MAX_DOUBLINGS}} doublings (max_doublings) of the window from {{T0}} s"
{{REPORT_NONE}}
end
.endc
.end
