* The report's energy figures at VDD {{VDD}} V ({{PROCESS}}, {{TEMP}} C), from a deck of their own:
* every configured cell in one circuit, each copy on its own supply, so that the model library loads
* once. Nothing here comes from the characteriser's decks or from `wudel energy`; only the written
* library is read, for the edge it declares on its input pins, for inv_1 A's capacitance (what its
* load index means) and for each cell's mean input capacitance (the stated load: four times it). The
* leakage of every input state is templates/verify/energy_figure_leakage.sp's.
*
* Per timing group of the library and per input vector under which its related pin switches the
* output, one copy of the cell on its own supply VS<k> goes through a full cycle: its related input
* rises with the declared edge at {{T_RISE}} s and falls with it at {{T_FALL}} s; the other inputs sit at
* their vector's rails. Its output drives the stated load as the library's load index means it:
* G<k> inv_1 pins, one real kit inv_1 (driving four inv_1) on its own supply VRCV seeing a copy of
* the output (E<k>), and B<k> drawing that receiver's input current times G<k> from the output. G<k>
* is the load over inv_1 A's rise capacitance while the output rises and over its fall capacitance
* while it falls (the source VG<k> switches between the halves, when the output is settled). The
* whole cycle's supply charge of the copy (the trapezoid of its current, read at the end), less its
* two states' leakage over the time spent in each, is the energy of two output edges: no window
* cuts it.
*
* Time steps: ngspice's truncation-error control at trtol {{TRTOL}} (the NLDM decks' abstol and chgtol
* for the VDD): against trtol 0.1 at 0.35 V every measure below moved by 0.36 % at most, at a
* third of the CPU; the maxstep (a 100th of the run) only keeps the settled stretches sampled.
*
* Runs alone with `ngspice -b`: fill each double-braced placeholder, copy combined/spinit beside the
* deck as .spiceinit. Reports per copy point: d1, d2 (s, input threshold to output threshold, first
* and second output edge), s1, s2 (s, between the slew thresholds), x1, x2 (s, the output's
* threshold crossings), q (C, the whole cycle's supply charge, the source's sign), y1, y2 (V, the
* output at the end of each half).
.lib {{COMBINED_LIB}} {{PROCESS}}
.include {{CELL_NETLIST}}
.temp {{TEMP}}
.option {{OPTIONS}}
.option {{STEP_CONTROL}}
VHI vhi 0 {{VDD}}
VRCV vrcv 0 {{VDD}}
{{CYCLE_CIRCUIT}}
.control
* Bounded by count, never by seconds: each analysis stops after {{MAX_TIMEPOINTS}} written points.
stop after {{MAX_TIMEPOINTS}}
let maxstep = {{T_END}}/100/{{MAXSTEP_DIVISOR}}
let tsim = 1.01*{{T_END}}
tran $&maxstep $&tsim 0 $&maxstep
{{CYCLE_MEASURES}}
.endc
.end
