* Run {{RUN}}: input {{IN_EDGE}}, output {{OUT_EDGE}}; slew {{SLEW}} s, load {{LOAD}} F {{LOAD_KIND}}.
let mr = {{COUNT}}
let cload = {{LOAD}}
let mq = 4*mr
let i = 0
while i < {{COPIES}}
  set copy = "$&i"
{{SCALE_COPY}}  let i = i + 1
end
alter @v{{IN}}[pwl] = [ 0 {{V_AFTER}} 1 {{V_AFTER}} ]
op
let i = 0
while i < {{COPIES}}
  set copy = "$&i"
  let lvl[i] = v(y$copy)
  let i = i + 1
end
destroy all
alter @v{{IN}}[pwl] = [ {{EDGE}} ]
let tw = {{WINDOW}}
* The window doubles, at most three times, until every copy has come within 1 % of VDD of its own
* DC level: the slowest samples below threshold are several times the median.
let pass = 0
let settled = 0
while settled = 0
  let tsim = 1.01*tw
  let maxstep = tw/100/{{MAXSTEP_DIVISOR}}
  tran $&maxstep $&tsim 0 $&maxstep
  let settled = 1
  let i = 0
  while i < {{COPIES}}
    set copy = "$&i"
    meas tran yend find v(y$copy) at=$&tw
    if abs(yend - lvl[i]) >= 0.01*vdd
      let settled = 0
    end
    let i = i + 1
  end
  let pass = pass + 1
  if settled = 0
    if pass < 4
      destroy all
      let tw = 2*tw
    else
      let settled = 1
    end
  end
end
let base = {{RUN}}*{{COPIES}}
let i = 0
while i < {{COPIES}}
  set copy = "$&i"
  let k = base + i
* a measure that fails leaves its vector as it was: 1e30 then marks it
  let d = 1e30
  let s = 1e30
  meas tran d trig v(n_in) val={{IN_V}} {{IN_DIR}}=1 targ v(y$copy) val={{OUT_V}} {{OUT_DIR}}=LAST
  meas tran s trig v(y$copy) val={{SLEW_FROM_V}} {{OUT_DIR}}=LAST targ v(y$copy) val={{SLEW_TO_V}} {{OUT_DIR}}=LAST
  meas tran yend find v(y$copy) at=$&tw
* A copy that has not come within 1 % of VDD of its own DC level by the window's end reports nothing.
  if abs(yend - lvl[i]) < 0.01*vdd
    echo "@@ $&k delay $&d"
    echo "@@ $&k transition $&s"
  end
  let i = i + 1
end
destroy all
