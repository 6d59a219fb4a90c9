* I-V sweeps of one sky130 device type at one process corner and temperature: one instance per
* width (each behind its own 0 V ammeter VMk), all sharing gate node g and drain node d.
*   Id-Vgs: gate swept 0..VMAX at each drain bias in VDS_LIST  -> points  j*NP + i
*   Id-Vds: drain swept 0..VMAX at each gate bias in VGS_LIST  -> points (NVDS + j)*NP + i
*   Id at Vgs = Vds: gate and drain swept together 0..VMAX      -> points (NVDS + NVGS)*NP + i
*     (the bias a switching stage's device starts its edge at, VDD on gate and drain; ED makes the
*     drain follow the gate in this sweep and is off, gain 0, in the two above)
* A pfet runs with source and bulk at 0 V and negative gate/drain biases (POLARITY = -1); every
* reported current is POLARITY * i(VMk), i.e. the drain current magnitude, as  @@ <point> w<k> <A>.
* Runs alone with `ngspice -b`: replace each double-braced placeholder, copy combined/spinit here as .spiceinit,
* then  ngspice -b iv_sweep.sp
.lib {{COMBINED_LIB}} {{PROCESS}}
.temp {{TEMP}}
.option {{OPTIONS}}
* MAXSTEP_DIVISOR ({{MAXSTEP_DIVISOR}}) has no use in a DC deck: the retry ladder's options do the work.
VG g 0 0
VD d dx 0
ED dx 0 g 0 0
{{DEVICES}}
.control
* Bounded by count, never by seconds: each analysis stops after {{MAX_TIMEPOINTS}} written points,
* and the points it served are flagged with that limit (src/wudel/spice/RetryPolicy.h).
stop after {{MAX_TIMEPOINTS}}
let pol = {{POLARITY}}
let vmax = {{VMAX}}
let vstep = {{VSTEP}}
let np = {{NP}}
compose vdsl values {{VDS_LIST}}
compose vgsl values {{VGS_LIST}}
let nvds = length(vdsl)
let nvgs = length(vgsl)
let vend = pol*vmax
let vinc = pol*vstep
let j = 0
while j < nvds
  let bias = pol*vdsl[j]
  alter vd dc = $&bias
  alter vg dc = 0
  dc vg 0 $&vend $&vinc
  let i = 0
  while i < np
    let p = j*np + i
{{REPORT}}
    let i = i + 1
  end
  destroy all
  let j = j + 1
end
let j = 0
while j < nvgs
  let bias = pol*vgsl[j]
  alter vg dc = $&bias
  alter vd dc = 0
  dc vd 0 $&vend $&vinc
  let i = 0
  while i < np
    let p = (nvds + j)*np + i
{{REPORT}}
    let i = i + 1
  end
  destroy all
  let j = j + 1
end
alter ed gain = 1
alter vd dc = 0
alter vg dc = 0
dc vg 0 $&vend $&vinc
let i = 0
while i < np
  let p = (nvds + nvgs)*np + i
{{REPORT}}
  let i = i + 1
end
destroy all
.endc
.end
