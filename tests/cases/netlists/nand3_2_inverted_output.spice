* Planted fault: the kit's sky130_fd_sc_hd__nand3_2 with its output stage re-wired through an
* inverter, so the cell computes A&B&C and every arc comes out positive_unate. The check that
* compares derived functions and arc senses with the shipped Liberty must reject it.
.subckt sky130_fd_sc_hd__nand3_2 A B C VGND VNB VPB VPWR Y
X0 a_277_47# C VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR C nand_y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 a_277_47# B a_27_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 nand_y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 a_27_47# B a_277_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 VGND C a_277_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X6 nand_y A a_27_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X7 VPWR B nand_y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X8 a_27_47# A nand_y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X9 VPWR A nand_y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X10 nand_y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X11 nand_y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X12 Y nand_y VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X13 Y nand_y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
