* The report's energy figures at VDD {{VDD}} V ({{PROCESS}}, {{TEMP}} C), from a deck of their own:
* every configured cell in one circuit, each on its own supply, so that the model library loads once.
* Nothing here comes from the characteriser's decks or from `wudel energy`; only the written library is
* read, for the edge it declares on its input pins, for inv_1 A's capacitance (what its load index
* means) and for each cell's mean input capacitance (the stated load: four times it).
*
* Leakage: per cell one copy on its own supply VLK<c> with its inputs on sources; every input state
* is a DC operating point (the state index s taken modulo the cell's count of states, so that one
* operating point serves every cell at once).
*
* Energy per output edge, delay and output transition: per timing group of the library and per input
* vector under which its related pin switches the output, one copy of the cell on its own supply VS<k>
* goes through a full cycle: its related input rises with the declared edge at {{T_RISE}} s and falls
* with it at {{T_FALL}} s; the other inputs sit at their vector's rails. Its output drives the stated load
* as the library's load index means it: G<k> inv_1 pins, one real kit inv_1 (driving four inv_1) on its
* own supply VRCV seeing a copy of the output (E<k>), and B<k> drawing that receiver's input current
* times G<k> from the output. G<k> is the load over inv_1 A's rise capacitance while the output rises
* and over its fall capacitance while it falls (the source VG<k> switches between the halves, when the
* output is settled). The whole cycle's supply charge of the copy (the trapezoid of its current,
* read at the end), less its states' leakage over the time spent in each, is the energy of two output
* edges: no window cuts it.
*
* Runs alone with `ngspice -b`: fill each double-braced placeholder, copy combined/spinit beside the
* deck as .spiceinit. Reports: per (cell, state) point: leak (A, the source's sign), level (V, the
* output); per copy point: d1, d2 (s, input threshold to output threshold, first and second output
* edge), s1, s2 (s, between the slew thresholds), x1, x2 (s, the output's threshold crossings),
* q (C, the whole cycle's supply charge, the source's sign), y1, y2 (V, the output at the end of
* each half).
.lib {{COMBINED_LIB}} {{PROCESS}}
.include {{CELL_NETLIST}}
.temp {{TEMP}}
.option {{OPTIONS}}
.option {{STEP_CONTROL}}
VHI vhi 0 {{VDD}}
VRCV vrcv 0 {{VDD}}
{{LEAK_CIRCUIT}}
{{CYCLE_CIRCUIT}}
.control
* Bounded by count, never by seconds: each analysis stops after {{MAX_TIMEPOINTS}} written points.
stop after {{MAX_TIMEPOINTS}}
{{LEAK_STATES}}
let maxstep = {{T_END}}/400/{{MAXSTEP_DIVISOR}}
let tsim = 1.01*{{T_END}}
tran $&maxstep $&tsim 0 $&maxstep
{{CYCLE_MEASURES}}
.endc
.end
