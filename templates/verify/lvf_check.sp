* Independent Monte Carlo of {{CELL}}'s LVF at VDD {{VDD}} V ({{SECTION}}, {{TEMP}} C), held against the
* Monte Carlo's groups (mc/lvf_lib): {{COPIES}} copies of the cell in one deck. The kit draws its local
* mismatch once per device instance when the netlist is read (section tt_mm, from .option seed),
* so every copy is a chip instance of its own; with section tt every copy is the nominal one.
* Each point is one transient for all copies at once: the input edge the library declares for the
* point's slew, into a capacitor of the point's load (as the Monte Carlo the library's LVF came
* from drives it: a scaled receiver would carry one draw for all its copies).
*
* Runs alone with `ngspice -b`: fill each double-braced placeholder, copy combined/spinit beside the
* deck as .spiceinit. Reports, point k = run x {{COPIES}} + copy: delay, transition (s, the slew
* thresholds' time; the derate is applied by the reader).
.lib {{COMBINED_LIB}} {{SECTION}}
.include {{CELL_NETLIST}}
.temp {{TEMP}}
.option seed={{SEED}}
.option {{OPTIONS}}
.option {{STEP_CONTROL}}
VPWR vpwr 0 {{VDD}}
V{{IN}} n_in 0 PWL(0 0 1 0)
* every copy's load; altermod sets them all per point
.model cload c(cap=1f)
{{COPIES_NETLIST}}
.control
stop after {{MAX_TIMEPOINTS}}
* Vectors made before the first analysis outlive the plots `destroy all` removes.
let vdd = {{VDD}}
let i = 0
let k = 0
let base = 0
let tw = 0
let tsim = 0
let maxstep = 0
let settled = 0
let d = 0
let s = 0
let yend = 0
* each copy's own DC output level after the edge (a sample's low level is not 0 V below threshold);
* one element more than the copies, since ngspice will not index a one-element vector
let lvl = vector({{COPIES}} + 1)
let pass = 0
{{RUNS}}
.endc
.end
