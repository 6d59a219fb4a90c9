* A deck whose tphl trigger level is never crossed: every rung fails, the point is flagged.
* Runs alone with `ngspice -b`: replace each double-braced placeholder, then  ngspice -b inv_never.sp
.lib {{COMBINED_LIB}} tt
.include {{CELL_NETLIST}}
.temp 25
.option {{OPTIONS}}
VDD vdd 0 {{VDD}}
VIN a 0 PWL(0 0 100p 0 175p {{VDD}} 2n {{VDD}} 2.075n 0)
X1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
C1 y 0 1f
.control
stop after {{MAX_TIMEPOINTS}}
compose loads values {{LOADS}}
let n = length(loads)
let maxstep = 4p/{{MAXSTEP_DIVISOR}}
let i = 0
while i < n
  alter c1 loads[i]
  tran 1p 4n 0 $&maxstep
  meas tran tphl trig v(a) val={{VDD}}*2 rise=1 targ v(y) val={{VDD}}/2 fall=1
  meas tran tplh trig v(a) val={{VDD}}/2 fall=1 targ v(y) val={{VDD}}/2 rise=1
  echo "@@ $&i tphl $&tphl"
  echo "@@ $&i tplh $&tplh"
  destroy all
  let i = i + 1
end
.endc
.end
