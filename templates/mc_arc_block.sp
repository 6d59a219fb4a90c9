* --- arc {{ARC_LABEL}}: side inputs held, {{RELATED}} switches {{POINTS}} grid points
{{SIDE_ALTERS}}
* per slew row the input edge's full duration (ramps: the full-swing ramp), per point its row, load,
* half window and stop time; each list ends in a 0 that is no point: ngspice will not index a
* one-element vector (a one-point grid)
compose rramps values {{RISE_RAMPS}} 0
compose framps values {{FALL_RAMPS}} 0
compose row values {{ROWS}} 0
compose cap values {{CAPS}} 0
compose thalf values {{THALFS}} 0
compose tstop values {{TSTOPS}} 0
* the related input's edges (ramps or a driver's, as the NLDM decks drive them)
{{WAVE_SETUP}}
let j = 0
while j < {{POINTS}}
  let td = 1n
  let tf = thalf[j]
  let i = row[j]
  let ts = tstop[j]
  let mx = ts/100/msdiv
  let c = cap[j]
  alter {{LOAD_CAP}} $&c
{{FILL_RISE}}
{{FILL_FALL}}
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
