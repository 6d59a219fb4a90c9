* Drain current of one device law (templates/playback/<law>.inc) at listed biases, both
* polarities: an nfet instance (pol = 1) with its source at 0 V, and its pfet mirror (pol = -1) at
* the negated biases. Point i sets Vgs = VGS[i] and Vds = VDS[i] (magnitudes), the drain below the
* source where FORWARD[i] is 0 (the law is symmetric in drain and source; a `compose` list reads
* "1.8 -0.3" as one difference, so signs travel apart), and reports the current into each drain as
*   @@ <i> id_n <A>   @@ <i> id_p <A>   (id_p reported as a magnitude: -i into the pfet's drain)
* The tolerances are tight so that the reported current is the law's to 1e-9 (the nodes are all
* held by sources: only the branch currents are solved).
* Runs alone with `ngspice -b`: replace each double-braced placeholder, then  ngspice -b law_iv.sp
{{LAW}}
.temp {{TEMP}}
.option {{OPTIONS}}
.option reltol=1e-9 abstol=1e-24
* MAXSTEP_DIVISOR ({{MAXSTEP_DIVISOR}}) has no use in a DC deck.
VGN gn 0 0
VDN dn 0 0
XN dn gn 0 {{INSTANCE_N}}
VGP gp 0 0
VDP dp 0 0
XP dp gp 0 {{INSTANCE_P}}
.control
stop after {{MAX_TIMEPOINTS}}
compose vgsl values {{VGS}}
compose vdsl values {{VDS}}
compose fwd values {{FORWARD}}
let np = length(vgsl)
let i = 0
while i < np
  let vg = vgsl[i]
  let vd = vdsl[i] * (2 * fwd[i] - 1)
  let vgm = -vg
  let vdm = -vd
  alter vgn dc = $&vg
  alter vdn dc = $&vd
  alter vgp dc = $&vgm
  alter vdp dc = $&vdm
  op
  let idn = -i(vdn)
  let idp = i(vdp)
  echo "@@ $&i id_n $&idn"
  echo "@@ $&i id_p $&idp"
  destroy all
  let i = i + 1
end
.endc
.end
