* A CDL written for tests/hdll_test.cpp in the form of sky130_fd_sc_hdll.cdl: bare device names,
* m= fingers, layout annotations, continuation lines.
.SUBCKT two_fingers A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN0 Y A VGND VNB nfet_01v8 m=2 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS two_fingers
.SUBCKT with_resistor A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
rI1 Y VPWR sky130_fd_pr__res_generic_po
.ENDS with_resistor
.SUBCKT with_mult A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=2
.ENDS with_mult
.SUBCKT without_length A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65
.ENDS without_length
