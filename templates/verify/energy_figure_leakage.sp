* The leakage behind the report's energy figures at VDD {{VDD}} V ({{PROCESS}}, {{TEMP}} C): per cell
* one copy on its own supply VLK<c> with its inputs on sources; every input state a DC operating
* point. State s of every cell at once (s modulo the cell's count of states), so that one operating
* point serves every cell. A cell's leakage figure is the mean over its states; a cycle copy of
* templates/verify/energy_figure.sp takes the two states it sits in.
*
* Runs alone with `ngspice -b`: fill each double-braced placeholder, copy combined/spinit beside the
* deck as .spiceinit. Reports per (cell, state) point: leak (A, the source's sign), level (V, the
* output).
.lib {{COMBINED_LIB}} {{PROCESS}}
.include {{CELL_NETLIST}}
.temp {{TEMP}}
.option {{OPTIONS}}
{{LEAK_CIRCUIT}}
.control
* Bounded by count, never by seconds: each analysis stops after {{MAX_TIMEPOINTS}} written points.
stop after {{MAX_TIMEPOINTS}}
{{LEAK_STATES}}
.endc
.end
