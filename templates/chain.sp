* Five-stage chain of one cell (the thesis's inverter-chain workload, section 5.5), one deck per
* chain and corner holding every VDD of the configuration in a .control loop.
* Measured stage: stage 3, from its input n2 to its output n3 (both edges, 50 % of VDD).
* Stage 5 drives the thesis's fixed external load ({{LOAD}}); stage 3 drives stage 4 (fanout of one).
* Per VDD the stop time is doubled until n3 has settled to its own DC level (from a DC run of the
* chain at both input levels) within {{SETTLE_FRACTION}} of VDD at 0.95 of the time to the next
* edge (and before the end): never a fixed long stop.
* The law playback (src/wudel/playback/) runs the same deck with a fitted device law standing in
* for one network's transistors: LAW_DEVICES then holds the law's subckt (templates/playback/) and
* the played cell, and the stages instantiate that cell; for the kit's chain it is a comment.
* Runs alone with `ngspice -b`: replace each double-braced placeholder, then  ngspice -b chain.sp
.lib {{COMBINED_LIB}} {{PROCESS}}
.include {{CELL_NETLIST}}
{{PARAMS}}
{{LAW_DEVICES}}
.temp {{TEMP}}
.option {{OPTIONS}}
VDD vdd 0 {{VDD0}}
* A 10 ps step: stages 1 and 2 shape the slew stage 3 sees, whatever the stop time.
VIN n0 0 PULSE(0 {{VDD0}} 10p 10p 10p 1 2)
{{STAGES}}
CLOAD n5 0 {{LOAD}}
.control
* Bounded by count, never by seconds: each analysis stops after {{MAX_TIMEPOINTS}} written points,
* and the points it served are flagged with that limit (src/wudel/spice/RetryPolicy.h).
stop after {{MAX_TIMEPOINTS}}
compose vdds values {{VDDS}}
let n = length(vdds)
* first guess of the half period (time from each input edge to the next event)
let half = {{HALF0}}
let i = 0
while i < n
  let v = vdds[i]
  alter vdd dc = v
  alter @vin[pulse] = [ 0 $&v 10p 10p 10p $&half 1 ]
  dc vin 0 $&v $&v
  let lvl0 = v(n3)[0]
  let lvl1 = v(n3)[1]
  set lvla = $&lvl0
  set lvlb = $&lvl1
  destroy all
  let tries = 0
  let settled = 0
  while settled = 0
    alter @vin[pulse] = [ 0 $&v 10p 10p 10p $&half 1 ]
    let tstop = 2 * half + 10p
    let maxstep = tstop / 500 / {{MAXSTEP_DIVISOR}}
    tran $&maxstep $&tstop 0 $&maxstep
    let ta = half
    let tb = 1.95 * half
    meas tran vendb find v(n3) at=$&ta
    meas tran venda find v(n3) at=$&tb
    let erra = abs(venda - ($lvla))
    let errb = abs(vendb - ($lvlb))
    let tol = {{SETTLE_FRACTION}} * v
    if erra < tol
      if errb < tol
        let settled = 1
      end
    end
    let tries = tries + 1
    if settled = 0
      if tries > {{MAX_DOUBLINGS}}
        let settled = 2
      else
        destroy all
        let half = 2 * half
      end
    end
  end
  let vh = v / 2
  if settled = 1
    meas tran tphl trig v(n2) val=$&vh {{IN_EDGE_FOR_FALL}}=1 targ v(n3) val=$&vh fall=1
    meas tran tplh trig v(n2) val=$&vh {{IN_EDGE_FOR_RISE}}=1 targ v(n3) val=$&vh rise=1
    echo "@@ $&i tphl $&tphl"
    echo "@@ $&i tplh $&tplh"
    echo "@@ $&i tstop $&tstop"
    echo "@@ $&i out_in_low $lvla"
    echo "@@ $&i out_in_high $lvlb"
  else
    echo "Error: stage 3 output did not settle within {{MAX_DOUBLINGS}} doublings (max_doublings) at vdd $&v"
    echo "@@ $&i tphl"
  end
  destroy all
  let i = i + 1
end
.endc
.end
