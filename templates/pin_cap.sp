* Input pin capacitance of {{CELL}} at VDD {{VDD}} V: each input in turn ramps 0 -> VDD (rise) and
* VDD -> 0 (fall) through an ideal source, the other inputs at a sensitising state, every output
* loaded with {{LOAD}} F. The ramp's Liberty slew is {{SLEW}} s (between the slew thresholds, over the
* library's slew derate). C = |integral of the source current between the times the ramp crosses
* the lower and upper slew thresholds| / (voltage between those thresholds).
* Point p reports the charge (coulombs); point 2*pin is the rising edge, 2*pin+1 the falling one.
* The libraries carry the delay-equivalent values of pin_cap_eff.sp instead; these charge values go
* beside them into char/pin_capacitance.csv (src/wudel/char/EffectiveCapacitance.h says why).
* After the edges (when the caller asks), the leakage operating points of leakage.sp, so that one
* model load serves both.
* Runs alone with `ngspice -b`: fill the placeholders, copy the kit's combined/spinit here as .spiceinit, ngspice -b
.lib {{COMBINED_LIB}} {{PROCESS}}
.include {{CELL_NETLIST}}
.temp {{TEMP}}
.option {{OPTIONS}}
* the NLDM decks' step control (spice/StepControl.h): the same edges hosted at the end of an NLDM deck
* measure the same charge
.option {{STEP_CONTROL}}
VDD vdd 0 {{VDD}}
{{SOURCES}}
{{INSTANCE}}
{{LOADS}}
.control
* Bounded by count, never by seconds: each analysis stops after {{MAX_TIMEPOINTS}} written points,
* and the points it served are flagged with that limit (src/wudel/spice/RetryPolicy.h).
stop after {{MAX_TIMEPOINTS}}
* Times and thresholds are written per edge as numbers; the retry ladder divides each maxstep by div.
let div = {{MAXSTEP_DIVISOR}}
{{EDGES}}
{{LEAKAGE}}
.endc
.end
