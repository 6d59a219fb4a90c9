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
* Per point: the input rises at t0 and falls at thalf, both edges with the full-swing ramp
* (Liberty slew / derate / (upper - lower threshold)); each measure reports
*   @@ <point> <quantity> <seconds>
let vdd = {{VDD}}
let vmid = vdd*{{DELAY_FRAC}}
let vlo = vdd*{{SLEW_LO_FRAC}}
let vhi = vdd*{{SLEW_HI_FRAC}}
let p = 0
let msdiv = {{MAXSTEP_DIVISOR}}
{{ARC_BLOCKS}}
.endc
.end
