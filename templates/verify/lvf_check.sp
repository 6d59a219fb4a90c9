* Independent Monte Carlo of {{CELL}}'s LVF at VDD {{VDD}} V ({{SECTION}}, {{TEMP}} C), held against the
* Monte Carlo's groups (mc/lvf_lib): {{COPIES}} copies of the cell in one deck. The kit draws its local
* mismatch once per device instance when the netlist is read (section tt_mm, from .option seed),
* so every copy is a chip instance of its own; with section tt every copy is the nominal one.
* Each point is one transient for all copies at once: the input edge the library declares for the
* point's slew, into the load the library states its index holds (its load_model line): a
* capacitor per copy (capacitor), or (gates) per copy a kit inv_1 receiver, itself
* loaded by four inv_1, scaled per run to the load's count of inv_1 pins (load over inv_1 A's
* written rise_capacitance for a rising output, fall_capacitance for a falling one). The receivers
* are nominal devices in every section (the wrapper's MC_MM_SWITCH=0 shadows the section's for the
* devices inside it): one receiver scaled by m stands for m receivers, which would each draw their
* own mismatch, and the library's sigma is the cell's alone.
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
{{RECEIVER_SUBCKT}}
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
let mr = 1
let cload = 0
let mq = 4
{{RUNS}}
.endc
.end
