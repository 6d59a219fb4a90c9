* Fanout-of-four delay of sky130_fd_sc_hd__inv_1 at every VDD of {{VDDS}} (point p = VDD index):
* one process and temperature per deck, one model load for all its VDDs. An inv_1 shapes an ideal input
* edge, the inv_1 under test drives four inv_1. The delay is the mean of the output fall and rise
* (50 % to 50 % of VDD, input of the stage under test to its output). The half window doubles from
* {{T0}} until the output is within {{SETTLE_FRACTION}} x VDD of its DC level at the end of both halves.
* Used to scale the slew index of a corner with VDD (index_scaling mode delay).
* Runs alone with `ngspice -b`: replace each double-braced placeholder, copy combined/spinit beside the deck as
* .spiceinit, then  ngspice -b inv_fo4.sp
.lib {{COMBINED_LIB}} {{PROCESS}}
.include {{CELL_NETLIST}}
.temp {{TEMP}}
.option {{OPTIONS}}
VDD vdd 0 1.8
VIN a 0 PWL(0 0 1 0)
XD a 0 0 vdd vdd b sky130_fd_sc_hd__inv_1
XU b 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
XL1 y 0 0 vdd vdd z1 sky130_fd_sc_hd__inv_1
XL2 y 0 0 vdd vdd z2 sky130_fd_sc_hd__inv_1
XL3 y 0 0 vdd vdd z3 sky130_fd_sc_hd__inv_1
XL4 y 0 0 vdd vdd z4 sky130_fd_sc_hd__inv_1
.control
* Bounded by count, never by seconds: each analysis stops after {{MAX_TIMEPOINTS}} written points,
* and the points it served are flagged with that limit (src/wudel/spice/RetryPolicy.h).
stop after {{MAX_TIMEPOINTS}}
* vectors made before the first analysis live in the const plot and survive `destroy all`
* The input's PWL breakpoints go in as a vector, not as text: `$&` writes 6 digits, which on a
* millisecond window (0.25 V) made td and td + a picosecond ramp the same breakpoint.
* wave = [ 0 0  td 0  t1 v  th v  t2 0 ]: the input rises at td, falls at th
compose wave values 0 0 0 0 0 0 0 0 0 0
* a trailing 0 that is not a supply: ngspice will not index a one-element vector
compose vdds values {{VDDS}} 0
let p = 0
let v = 0
let vhalf = 0
let tplh = 0
let tphl = 0
let vlo = 0
* a failed `find` leaves these at -1, which never counts as settled
let y1 = -1
let y2 = -1
* the transient runs 1 % past the end of the window so that `find at=tend` never falls off it
let tsim = 0
let vhi = 0
let tol = 0
let th = 0
let done = 0
let it = 0
let td = 0
let tend = 0
let tstep = 0
let maxstep = 0
let t1 = 0
let t2 = 0
let e1 = 0
let e2 = 0
while p < length(vdds) - 1
  let v = vdds[p]
  let vhalf = v/2
  let tol = {{SETTLE_FRACTION}}*v
  let th = {{T0}}
  let done = 0
  let it = 0
  alter vdd dc = v
  alter @vin[pwl] = [ 0 0 1 0 ]
  op
  let vlo = v(y)
  alter @vin[pwl] = [ 0 $&v 1 $&v ]
  op
  let vhi = v(y)
  while it < {{MAX_DOUBLINGS}}
    destroy all
    let td = th/100
    let tend = 2*th
    let tsim = 1.01*tend
    let tstep = th/2000
    let maxstep = th/200/{{MAXSTEP_DIVISOR}}
    let t1 = td + 10p
    let t2 = th + 10p
    let wave[2] = td
    let wave[4] = t1
    let wave[5] = v
    let wave[6] = th
    let wave[7] = v
    let wave[8] = t2
    alter @vin[pwl] = wave
    let y1 = -1
    let y2 = -1
    tran $&tstep $&tsim 0 $&maxstep
    meas tran y1 find v(y) at=$&th
    meas tran y2 find v(y) at=$&tend
    let e1 = abs(y1 - vhi)
    let e2 = abs(y2 - vlo)
    if e1 < tol
      if e2 < tol
        let done = 1
        break
      end
    end
    let th = 2*th
    let it = it + 1
  end
  if done > 0
    meas tran tplh trig v(b) val=$&vhalf fall=1 targ v(y) val=$&vhalf rise=1
    meas tran tphl trig v(b) val=$&vhalf rise=1 td=th targ v(y) val=$&vhalf fall=1 td=th
    echo "@@ $&p tplh $&tplh"
    echo "@@ $&p tphl $&tphl"
  else
    echo "Error: inv_1 fo4 output not settled within {{MAX_DOUBLINGS}} doublings (max_doublings) at vdd $&v"
    echo "@@ $&p tplh"
    echo "@@ $&p tphl"
  end
  destroy all
  let p = p + 1
end
.endc
.end
