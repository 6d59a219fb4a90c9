* Leakage of {{CELL}} per input state at VDD {{VDD}} V: DC operating point of every input vector.
* Point k (vector k, first input = most significant bit) reports power = VDD * (-i(VDD)): ngspice
* gives a source's current flowing into its + terminal, so a supply delivering current reads negative.
* VPWR and VPB both hang on that supply; input sources carry no DC current in these models.
* Runs alone with `ngspice -b`: fill the placeholders, copy the kit's combined/spinit here as .spiceinit, ngspice -b
.lib {{COMBINED_LIB}} {{PROCESS}}
.include {{CELL_NETLIST}}
.temp {{TEMP}}
.option {{OPTIONS}}
* Leakage is picoamperes: the default gmin (1e-12 S across every junction) would add as much again.
.option gmin=1e-15 abstol=1e-15
* DC only: the retry ladder's maxstep divisor ({{MAXSTEP_DIVISOR}}) has no transient to divide.
VDD vdd 0 {{VDD}}
{{SOURCES}}
{{INSTANCE}}
.control
* Bounded by count, never by seconds: each analysis stops after {{MAX_TIMEPOINTS}} written points,
* and the points it served are flagged with that limit (src/wudel/spice/RetryPolicy.h).
stop after {{MAX_TIMEPOINTS}}
let vsup = {{VDD}}
let nvec = {{VECTOR_COUNT}}
{{VECTOR_BITS}}
let k = 0
while k < nvec
{{APPLY}}
  op
  let power = -vsup*i(vdd)
  echo "@@ $&k power $&power"
  * A failed op leaves no plot: destroying each one means a failure reads empty, never stale.
  destroy all
  let k = k + 1
end
.endc
.end
