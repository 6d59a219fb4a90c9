* --- arc {{ARC_LABEL}}: side inputs held, {{RELATED}} switches {{POINTS}} grid points
{{SIDE_ALTERS}}
compose ramp values {{RAMPS}}
compose cap values {{CAPS}}
compose thalf values {{THALFS}}
compose tstop values {{TSTOPS}}
let j = 0
while j < {{POINTS}}
  let t0 = 1n
  let t1 = t0 + ramp[j]
  let t2 = thalf[j]
  let t3 = t2 + ramp[j]
  let ts = tstop[j]
  let mx = ts/400/msdiv
  let c = cap[j]
  alter {{LOAD_CAP}} $&c
  let wave[2] = t0
  let wave[4] = t1
  let wave[6] = t2
  let wave[8] = t3
  alter @v{{RELATED_LC}}[pwl] = wave
  tran $&mx $&ts 0 $&mx
  meas tran d_in_rise trig v({{RELATED_NODE}}) val=$&vmid rise=1 targ v({{OUTPUT_NODE}}) val=$&vmid {{OUT_AFTER_RISE}}=1
  meas tran d_in_fall trig v({{RELATED_NODE}}) val=$&vmid fall=1 targ v({{OUTPUT_NODE}}) val=$&vmid {{OUT_AFTER_FALL}}=1
  meas tran t_rise trig v({{OUTPUT_NODE}}) val=$&vlo rise=1 targ v({{OUTPUT_NODE}}) val=$&vhi rise=1
  meas tran t_fall trig v({{OUTPUT_NODE}}) val=$&vhi fall=1 targ v({{OUTPUT_NODE}}) val=$&vlo fall=1
  echo "@@ $&p {{Q_IN_RISE}} $&d_in_rise"
  echo "@@ $&p {{Q_IN_FALL}} $&d_in_fall"
  echo "@@ $&p rise_transition $&t_rise"
  echo "@@ $&p fall_transition $&t_fall"
  destroy all
  let j = j + 1
  let p = p + 1
end
