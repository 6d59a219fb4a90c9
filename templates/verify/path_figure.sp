* The report's path delays at VDD {{VDD}} V ({{PROCESS}}, {{TEMP}} C), from a deck of their own: the path
* gates' two paths at every fanout, driven from one input source VA, and path4, driven from VB, in one
* circuit, so that the model library loads once. The paths are described apart from the path gates'
* netlists and decks and from sta/path4.v; the written library is read only for the edge it declares
* on inv_1 A (the path gates' first pin), at the input slew the path gates state in verify/paths.csv.
* path4 is timed with an ideal ramp of the slew verify/path4.csv states, into the load it states.
*
* Each input rises at {{T_RISE}} s and falls at {{T_FALL}} s. The delay of
* each edge is from the input's threshold crossing to the output's last crossing of its threshold in
* that half of the cycle; each output is read at the end of each half to see that it settled.
*
* Time steps: ngspice's truncation-error control at trtol {{TRTOL}} with the NLDM decks' abstol and
* chgtol for the VDD; the maxstep (a 100th of the run) only keeps the settled stretches sampled.
*
* Runs alone with `ngspice -b`: fill each double-braced placeholder, copy combined/spinit beside the
* deck as .spiceinit. Reports per path point: rise, fall (s, by the edge at a), y1, y2 (V, the output
* at the end of each half).
.lib {{COMBINED_LIB}} {{PROCESS}}
.include {{CELL_NETLIST}}
.temp {{TEMP}}
.option {{OPTIONS}}
.option {{STEP_CONTROL}}
VPWR vpwr 0 {{VDD}}
VHI vhi 0 {{VDD}}
VA pa 0 PWL({{INPUT_PWL}})
VB pb 0 PWL({{PATH4_PWL}})
{{PATHS}}
.control
* Bounded by count, never by seconds: each analysis stops after {{MAX_TIMEPOINTS}} written points.
stop after {{MAX_TIMEPOINTS}}
let maxstep = {{T_END}}/100/{{MAXSTEP_DIVISOR}}
let tsim = 1.01*{{T_END}}
tran $&maxstep $&tsim 0 $&maxstep
{{MEASURES}}
.endc
.end
