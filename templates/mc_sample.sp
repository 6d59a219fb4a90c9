* One Monte Carlo sample of one cell at one corner: every arc and every LVF grid point of that
* sample in this single deck. The local mismatch (section tt_mm) is drawn once per device instance
* when the netlist is read, from .option seed; alter/tran/reset never re-draw it, so all points
* below see the same chip instance. Same seed, same draw, bit-identical numbers.
* Runs alone with `ngspice -b`: replace each double-braced placeholder, then  ngspice -b mc_sample.sp
.lib {{COMBINED_LIB}} {{SECTION}}
.include {{CELL_NETLIST}}
.temp {{TEMP}}
.option seed={{SEED}}
.option {{OPTIONS}}
* time steps by truncation error, as the NLDM decks (spice/StepControl.h)
.option {{STEP_CONTROL}}
VDD vpwr 0 {{VDD}}
VSS vgnd 0 0
{{INPUT_SOURCES}}
XDUT {{DUT_NODES}} {{CELL}}
{{LOAD_CAPS}}
.control
* Bounded by count, never by seconds: each analysis stops after {{MAX_TIMEPOINTS}} written points,
* and the points it served are flagged with that limit (src/wudel/spice/RetryPolicy.h).
stop after {{MAX_TIMEPOINTS}}
* Per point: the input rises at td and falls at thalf, both edges ideal ramps (full swing: Liberty
* slew x derate / (upper - lower threshold)) or a kit driver's captured edges; each measure reports
*   @@ <point> <quantity> <seconds>
let vdd = {{VDD}}
let vmid = vdd*{{DELAY_FRAC}}
let vlo = vdd*{{SLEW_LO_FRAC}}
let vhi = vdd*{{SLEW_HI_FRAC}}
let p = 0
let msdiv = {{MAXSTEP_DIVISOR}}
* The input's PWL breakpoints go in as a vector, `wave`, composed by each arc block (ramps or a
* driver's edges, as the NLDM decks): `$&` writes 6 digits, which on a millisecond window made t2
* and t2 + a picosecond ramp the same breakpoint. Made before the first analysis (const plot):
let td = 0
let tf = 0
let i = 0
let m = 0
let nlev = 0
{{ARC_BLOCKS}}
.endc
.end
