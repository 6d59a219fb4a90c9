* Functional floor of {{CELL}} at {{PROCESS}}, {{TEMP}} C, in one deck:
*  1. Levels: the DC operating point of every input vector at 1.8 V (the logic values) and at every
*     VDD of the grid. Point p = (VDD index) * {{VECTOR_COUNT}} + (vector index), VDD index 0 being
*     1.8 V, reports each output's voltage. Vector k sets the first input to the most significant bit.
*  2. Noise margins: per input, the sensitising vector is picked here from the 1.8 V levels (the
*     first vector k, the input low in it, whose flip of the input flips an output; outputs in port
*     order), then the DC transfer from that input to that output is swept 0..VDD in {{STEPS}} steps at
*     every grid VDD. Point {{LEVEL_POINTS}} + (input index) * (grid VDDs) + (VDD index) reports side
*     (the vector, -1 when none sensitises: no sweep), out (output index) and samples s0..s{{STEPS}}.
*     The caller picks the same vectors from the levels and checks that they agree.
* Runs alone with `ngspice -b`: fill the placeholders, copy the kit's combined/spinit here as .spiceinit, ngspice -b
.lib {{COMBINED_LIB}} {{PROCESS}}
.include {{CELL_NETLIST}}
.temp {{TEMP}}
.option {{OPTIONS}}
* Output levels at low VDD are ratios of picoampere currents, and gmin (placed across every junction)
* is one of them: 1e-12 S (ngspice's default) pulls nor4_1's high level at 0.30 V to 77 % of VDD,
* 1e-15 S gives the converged 99 %. The caller chooses; see FunctionalFloor.h.
.option gmin={{GMIN}} abstol={{ABSTOL}}
* DC only: the retry ladder's maxstep divisor ({{MAXSTEP_DIVISOR}}) has no transient to divide.
VDD vdd 0 1.8
{{SOURCES}}
{{INSTANCE}}
.control
* Bounded by count, never by seconds: each analysis stops after {{MAX_TIMEPOINTS}} written points,
* and the points it served are flagged with that limit (src/wudel/spice/RetryPolicy.h).
stop after {{MAX_TIMEPOINTS}}
* a trailing 0 that is not a supply: ngspice will not index a one-element vector
compose levelvdds values {{LEVEL_VDDS}} 0
compose vdds values {{VDDS}} 0
let nvec = {{VECTOR_COUNT}}
{{VECTOR_BITS}}
* each output's 1.8 V level per vector, made before the first analysis so that `destroy all` keeps them
{{REF_VECTORS}}
let sk = -1
let so = -1
let i = 0
while i < length(levelvdds) - 1
  let k = 0
  while k < nvec
    let v = levelvdds[i]
    alter vdd dc = v
{{APPLY}}
    op
    let p = i*nvec + k
{{REPORT}}
    * A failed op leaves no plot: destroying each one means a failure reads empty, never stale.
    destroy all
    let k = k + 1
  end
  let i = i + 1
end
{{SWEEPS}}
.endc
.end
