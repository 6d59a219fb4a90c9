* Exhaustive DC logic check of {{CELL}}: every input vector at every supply in the list.
* Point p = s * 2^N + k: supply index s, vector k with bit i driving the i-th input (first = bit 0).
* Each point reports the DC level of every output:  @@ <p> v_<pin> <volts>
* Runs alone with `ngspice -b`: fill in each double-braced placeholder, copy the kit's combined/spinit beside the
* deck as .spiceinit, then  ngspice -b logic_dc.sp
.lib {{COMBINED_LIB}} {{PROCESS}}
.include {{CELL_NETLIST}}
.temp {{TEMP}}
.option {{OPTIONS}}
VDD vpwr 0 {{FIRST_SUPPLY}}
{{INPUT_SOURCES}}
X1 {{CELL_CONNECTIONS}} {{CELL}}
.control
* Bounded by count, never by seconds: each analysis stops after {{MAX_TIMEPOINTS}} written points,
* and the points it served are flagged with that limit (src/wudel/spice/RetryPolicy.h).
stop after {{MAX_TIMEPOINTS}}
compose supplies values {{SUPPLIES}}
let vectors = {{VECTORS}}
let p = 0
let s = 0
while s < length(supplies)
  let vdd = supplies[s]
  alter vdd vdd
  let k = 0
  while k < vectors
{{APPLY_INPUTS}}
    op
{{REPORT_OUTPUTS}}
    destroy all
    let p = p + 1
    let k = k + 1
  end
  let s = s + 1
end
.endc
.end
