* Static noise margin of {{CELL}}: DC transfer from one input to one output, the other inputs at a
* sensitising state, swept 0..VDD in {{STEPS}} steps at every VDD. Point p reports samples s0..s{{STEPS}}
* of the output; the unity-gain points (VIL, VIH) are found from them by the caller.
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
{{SWEEPS}}
.endc
.end
