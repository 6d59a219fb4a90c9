* NLDM tables of the timing arcs of one cell into one output at one corner: every input slew x
* output load point, both output edges, one arc after the other in one ngspice process (the model
* library loads once). The ARC_BLOCKS slot holds one templates/arc_block.inc per arc and grid (an arc
* on the configured grid and on the kit's shipped index is two blocks): it sets the other
* inputs to the levels that sensitise the arc, composes its grid, finds the window (stop_time_search.inc),
* then per point runs each output edge on its own from the cell's DC state: the related input rises
* at td (one run), then falls at td (a second run), and each run lasts the window.
* The related input's edges are ideal ramps (input_waveform: ramp; full-swing time =
* Liberty slew x derate / (upper - lower threshold)) or a kit driver's captured edges
* (input_waveform: driver; templates/driver_waveform.sp), replayed through the same PWL source.
* Every input has a PWL source, v<node>, that a block sets to a ramp or to a constant level.
* The load is the capacitor cl (load_model: capacitor, and the kit's index) or, for load_model:
* gates, a real receiving gate scaled to the point's load (templates/receiver_load.inc, ReceiverLoad.h).
* Time steps: ngspice's truncation-error control chooses them (the second .option line; its
* tolerances are tight enough that the tables stay within 0.5 % of a run at a step far finer:
* tests/step_accuracy_test.cpp), so that a settled output costs few steps and an edge many.
* After the last arc, a one-output cell's deck also holds the cell's pin-capacitance edges and
* leakage operating points at this corner (src/wudel/char/PinCapacitance.h; pin_cap.sp has the
* method): they set cl to their own load first, and the leakage points' abstol comes last.
* A Monte Carlo sample (src/wudel/mc/McRun.h) is this deck with section <process>_mm and a seed on
* the line after .temp: the kit draws the cell's local mismatch from it once, when the netlist is
* read (the receivers stay nominal, receiver_load.inc), so every point of the deck is one chip.
* CELL_NETLIST is the cell library with each cell's parallel fingers merged into one device with
* m=N (the engine writes it as OUT/netlists/*.parallel-merged.*.spice; src/wudel/kit/ParallelDevices.h):
* the same circuit, with buf_8's 22 transistors evaluated as 4. A Monte Carlo sample reads the
* library as written, since each finger draws its own mismatch.
* Runs alone with `ngspice -b`: replace each double-braced placeholder, copy combined/spinit beside the deck as
* .spiceinit, then  ngspice -b arc_nldm.sp
* Reports, per point k = arc base + slew index * (number of loads) + load index:
*   d1/s1 delay and transition of the output edge that follows the input rise, d2/s2 the input fall,
*   y1/y2 the output at the end of each run's window,
*   vlo/vhi the output DC levels (input low/high),
*   q1/q2 the charge through the VDD source (VPWR and VPB) in each run from the input edge's start
*   (td) to qt1/qt2, the end of the edge's charge (ngspice's sign: negative when the supply delivers), and
*   ilo/ihi the DC current of that source with the input low/high (the leakage either side of the
*   edges). The characteriser turns q1/q2 into internal energy (src/wudel/char/SwitchingEnergy.h).
.lib {{COMBINED_LIB}} {{PROCESS}}
.include {{CELL_NETLIST}}
.temp {{TEMP}}
{{MISMATCH_SEED}}
.option {{OPTIONS}}
.option {{STEP_CONTROL}}
VDD vdd 0 {{VDD}}
{{INPUT_SOURCES}}
{{INSTANCE}}
CL {{OUT_NODE}} 0 1f
{{RECEIVER_LOAD}}
.control
* Bounded by count, never by seconds: each analysis stops after {{MAX_TIMEPOINTS}} written points,
* and the points it served are flagged with that limit (src/wudel/spice/RetryPolicy.h).
stop after {{MAX_TIMEPOINTS}}
* vectors made before the first analysis live in the const plot and survive `destroy all`
let vlo = 0
* The input's PWL breakpoints go in as vectors, rwave and fwave, composed by each block (a ramp
* has two breakpoints per edge, a driver's edge one per level): `$&` writes 6 digits, which on a
* millisecond window (0.25 V) made td and td + a picosecond ramp the same breakpoint.
let m = 0
* the accuracy check's fixed step (NldmRequest::referenceStepDivisor), set between a run and its repeat
let fine = 0
* where a run's output is checked for settling: th, or for a reference run the end of its shorter window
let tye = 0
let tsimr = 0
let tstepr = 0
* a failed `find` leaves these at -1, which never counts as settled
let y1 = -1
let y2 = -1
* the transient runs 1 % past the end of the window so that `find at=th` never falls off it
let tsim = 0
let vhi = 0
let ilo = 0
let ihi = 0
let i = 0
let j = 0
let k = 0
let e1 = 0
let e2 = 0
* loads, rramps and framps (the grid) are composed by each block: arcs of one deck may differ in grid
let nl = 0
let ns = 0
let th = 0
let td = 0
let tstep = 0
let maxstep = 0
* the block's fastest input edge (start to rail), which bounds its maxstep (arc_block.inc)
let fastest = 0
* the receiver's scale (m) and that of its own load, its unit capacitances for the pin's rise (ur)
* and fall (uf), and the read-back of the scale each run set
let ma = 0
let mqa = 0
let ur = 1
let uf = 1
let rcv = 0
* the ends of the runs' charge windows
let qt1 = 0
let qt2 = 0
let band = 0
{{ARC_BLOCKS}}
.endc
.end
