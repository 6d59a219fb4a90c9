* Independent check of {{CELL}}'s pin capacitances and leakage at VDD {{VDD}} V ({{PROCESS}}, {{TEMP}} C),
* against the library's rise_capacitance / fall_capacitance / capacitance, leakage_power per `when`
* and cell_leakage_power. Nothing here comes from the characteriser's decks.
*
* Leakage: the cell alone on its own supply VLK, every input state a DC operating point; the
* supply's current times VDD is the state's leakage power, and its output level the truth table.
*
* Pin capacitance, as a delay-equivalent value (what STA needs of it): per input pin k a kit inv_1
* driver (xpd<k>) drives four copies of the cell on pin k, the other inputs at levels that let pin
* k switch the output, each output loaded by four inv_1 inputs; a twin driver (xpc<k>) from the
* same source drives the capacitor cpc<k> alone. A secant search moves cpc<k> until the twin's
* delay (driver input 50 % to driver output 50 %) is the real one's; a quarter of it is one pin.
* The driver's input is the edge the library declares for the middle of its slew index: falling
* (the pins rise: rise_capacitance), then rising (fall_capacitance). The window doubles from
* {{WINDOW}} s until every pin node ends within 1 % of VDD of its rail.
*
* Runs alone with `ngspice -b`: fill each double-braced placeholder, copy combined/spinit beside the
* deck as .spiceinit. Reports: point s (state s) leak (A, the source's sign), level (V); point {{NSTATES}} + 2k
* (pin k rising) and + 2k + 1 (falling): cap (F, one pin), mismatch (the twin's residual delay
* error over the real delay).
.lib {{COMBINED_LIB}} {{PROCESS}}
.include {{CELL_NETLIST}}
.temp {{TEMP}}
.option {{OPTIONS}}
.option {{STEP_CONTROL}}
VPWR vpwr 0 {{VDD}}
VLK vlk 0 {{VDD}}
VHI vhi 0 {{VDD}}
VDRV drv 0 PWL(0 0 1 0)
{{LEAK_CIRCUIT}}
{{PIN_CIRCUITS}}
.control
stop after {{MAX_TIMEPOINTS}}
* Vectors made before the first analysis outlive the plots `destroy all` removes.
let vdd = {{VDD}}
let tw = {{WINDOW}}
let maxstep = 0
let n = 0
let settled = 0
let tsim = 0
{{VECTORS}}
{{LEAK_STATES}}
{{EDGE_RUNS}}
.endc
.end
