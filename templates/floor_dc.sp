* Functional floor of {{CELL}}: DC operating point of every input vector at every VDD.
* Point p = (VDD index) * {{VECTOR_COUNT}} + (vector index) reports each output's voltage.
* Vector k sets the first input to the most significant bit of k.
* Run by hand: fill the placeholders, copy the kit's combined/spinit here as .spiceinit, ngspice -b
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
* a trailing 0 that is not a supply: ngspice will not index a one-element vector
compose vdds values {{VDDS}} 0
let nvec = {{VECTOR_COUNT}}
{{VECTOR_BITS}}
let i = 0
while i < length(vdds) - 1
  let k = 0
  while k < nvec
    let v = vdds[i]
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
.endc
.end
