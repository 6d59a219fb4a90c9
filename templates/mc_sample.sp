* One Monte Carlo sample of one cell at one corner: every arc and every LVF grid point of that
* sample in this single deck. The local mismatch (section tt_mm) is drawn once per device instance
* when the netlist is read, from .option seed; alter/tran/reset never re-draw it, so all points
* below see the same chip instance. Same seed, same draw, bit-identical numbers.
* Run by hand: replace each double-braced placeholder, then  ngspice -b mc_sample.sp
.lib {{COMBINED_LIB}} {{SECTION}}
.include {{CELL_NETLIST}}
.temp {{TEMP}}
.option seed={{SEED}}
.option {{OPTIONS}}
VDD vpwr 0 {{VDD}}
VSS vgnd 0 0
{{INPUT_SOURCES}}
XDUT {{DUT_NODES}} {{CELL}}
{{LOAD_CAPS}}
.control
* Bounded by count, never by seconds: each analysis stops after {{MAX_TIMEPOINTS}} written points,
* and the points it served are flagged with that limit (src/wudel/spice/RetryPolicy.h).
stop after {{MAX_TIMEPOINTS}}
* Per point: the input rises at t0 and falls at thalf, both edges with the full-swing ramp
* (Liberty slew / derate / (upper - lower threshold)); each measure reports
*   @@ <point> <quantity> <seconds>
let vdd = {{VDD}}
let vmid = vdd*{{DELAY_FRAC}}
let vlo = vdd*{{SLEW_LO_FRAC}}
let vhi = vdd*{{SLEW_HI_FRAC}}
let p = 0
let msdiv = {{MAXSTEP_DIVISOR}}
* The input's PWL breakpoints go in as a vector, not as text: `$&` writes 6 digits, which on a
* millisecond window made t2 and t2 + a picosecond ramp the same breakpoint.
* wave = [ 0 0  t0 0  t1 vdd  t2 vdd  t3 0 ]
compose wave values 0 0 0 0 0 {{VDD}} 0 {{VDD}} 0 0
{{ARC_BLOCKS}}
.endc
.end
