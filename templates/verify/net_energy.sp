* Supply energy of a driving cell per input cycle, into a net of gate pins or a capacitor net: the
* reference for the library's internal power plus OpenSTA's switching power (C V^2 per cycle) of
* the same net (tests/net_energy_test.cpp). The driver {{DRIVER}} on its own supply VDRV; input a
* driven by the edge the library declares for slew {{SLEW}} s, rising in one run and falling in the
* next, each from the DC state before it. The net w carries: {{NET_KIND}}. Receivers sit on VRCV,
* so VDRV's charge holds their input charge (Miller charge included) and nothing of their own.
* Per run, the energy drawn from VDRV over the window the library states for its internal power
* (README, "Internal power": from the edge's start to four times the output's time to come within
* 1 % of VDD of its new level, at least twice the input edge), less the DC leakage of the state
* before the output's threshold crossing and of the state after it.
* Runs alone with `ngspice -b`: fill each double-braced placeholder, copy combined/spinit beside the
* deck as .spiceinit. Reports per run k (0 input rising, 1 falling): energy (J), settled.
.lib {{COMBINED_LIB}} {{PROCESS}}
.include {{CELL_NETLIST}}
.temp {{TEMP}}
.option {{OPTIONS}}
.option {{STEP_CONTROL}}
VDRV vdrv 0 {{VDD}}
VRCV vrcv 0 {{VDD}}
VA a 0 PWL(0 0 1 0)
{{DRIVER_INSTANCE}}
{{NET}}
.control
* Bounded by count, never by seconds: each analysis stops after {{MAX_TIMEPOINTS}} written points.
stop after {{MAX_TIMEPOINTS}}
let vdd = {{VDD}}
let ib = 0
let ia = 0
let vbefore = 0
let vafter = 0
let tw = 0
let td = 0
let tedge = 0
let band = 0
let te = 0
let esup = 0
let eleak = 0
let settled = 0
let maxstep = 0
let tsim = 0
{{RUNS}}
.endc
.end
