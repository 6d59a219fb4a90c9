* Independent check of {{CELL}}'s timing and internal power at VDD {{VDD}} V ({{PROCESS}}, {{TEMP}} C):
* every timing arc into {{OUT}} at points between the library's index points, each run against the
* library's cell_rise / cell_fall / rise_transition / fall_transition and rise_power / fall_power.
* Nothing here comes from the characteriser's decks; only the library is read, for what it declares.
*
* The input edge: the edge the library declares on the pin (normalized_driver_waveform), for the
* point's slew, as a PWL source. The load: what the library states its load index holds (its
* "load_model" comment). gates: a table load C stands for C / (inv_1 A's written rise or fall
* capacitance) inv_1 pins, so one kit inv_1 (its own output driving four inv_1, a fanout-of-four
* stage) sees a copy of the output (ELC), and FLC draws its input current, scaled by that count,
* from the output: m identical receivers; CLD is then 1e-21 F. Their supply is VRCV: the cell's
* supply charge holds their input charge and nothing of their own. capacitor: FLC's count is 0 and
* CLD is C.
*
* Runs alone with `ngspice -b`: fill each double-braced placeholder, copy combined/spinit beside the
* deck as .spiceinit. Reports per point k: delay, transition (s), energy (J, internal), settled.
.lib {{COMBINED_LIB}} {{PROCESS}}
.include {{CELL_NETLIST}}
.temp {{TEMP}}
.option {{OPTIONS}}
.option {{STEP_CONTROL}}
VPWR vpwr 0 {{VDD}}
VRCV vrcv 0 {{VDD}}
{{INPUT_SOURCES}}
{{DUT}}
ELC lc 0 {{OUT}} 0 1
VLC lc lr 0
{{RECEIVER}}
FLC {{OUT}} 0 VLC 1
CLD {{OUT}} 0 1e-21
.control
* Bounded by count, never by seconds: each analysis stops after {{MAX_TIMEPOINTS}} written points.
stop after {{MAX_TIMEPOINTS}}
* Every vector the points set is made here, before the first analysis, so that it outlives the
* plots that `destroy all` removes between points.
let vdd = {{VDD}}
let ib = 0
let ia = 0
let vbefore = 0
let vafter = 0
let tw = 0
let td = 0
let tedge = 0
let band = 0
let tx = 0
let te = 0
let esup = 0
let eleak = 0
let eint = 0
let settled = 0
let cload = 0
let maxstep = 0
let tsim = 0
{{POINTS}}
.endc
.end
