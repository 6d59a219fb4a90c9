* Energy integration check: a known capacitor charged from a constant supply through a
* switched resistor (the pull-up of an ideal inverter) and discharged through another (the
* pull-down), with a known leakage resistor across the capacitor. The same measures as
* templates/arc_nldm.sp: q1/q2 the charge through the supply VDD over each half window (ngspice
* sign), ilo/ihi its DC current with the control input low/high.
*   C = 100 fF, R = 10 kohm either way (RC = 1 ns), leakage 100 Mohm, half windows of 1 us:
*   rise: E_supply = C VDD^2 (half stored, half lost in the pull-up) + VDD^2/Rleak x window
*   (the leakage part is 10 % of C VDD^2); fall: the supply delivers nothing.
* Runs alone with `ngspice -b`: replace each double-braced placeholder, then  ngspice -b rc_energy.sp
.option {{OPTIONS}}
.model swp sw vt=0.5 vh=0 ron=10k roff=1e15
.model swn sw vt=-0.5 vh=0 ron=10k roff=1e15
VDD vdd 0 {{VDD}}
VC c 0 PWL(0 0 1 0)
* the pull-up closes when c is high, the pull-down (controlled by -v(c)) when c is low
S1 vdd y c 0 swp
S2 y 0 0 c swn
RLEAK y 0 100meg
C1 y 0 100f
.control
stop after {{MAX_TIMEPOINTS}}
let ilo = 0
let ihi = 0
let th = 1u
let td = th/100
let t1 = td + 1p
let t2 = th + 1p
let tend = 2*th
let tsim = 1.01*tend
let maxstep = 20p/{{MAXSTEP_DIVISOR}}
alter @vc[pwl] = [ 0 0 1 0 ]
op
let ilo = i(vdd)
alter @vc[pwl] = [ 0 1 1 1 ]
op
let ihi = i(vdd)
alter @vc[pwl] = [ 0 0 $&td 0 $&t1 1 $&th 1 $&t2 0 ]
tran 10p $&tsim 0 $&maxstep
meas tran q1 integ i(vdd) from=$&td to=$&th
meas tran q2 integ i(vdd) from=$&th to=$&tend
meas tran vhigh find v(y) at=$&th
echo "@@ 0 q1 $&q1"
echo "@@ 0 q2 $&q2"
echo "@@ 0 ilo $&ilo"
echo "@@ 0 ihi $&ihi"
echo "@@ 0 vhigh $&vhigh"
.endc
.end
