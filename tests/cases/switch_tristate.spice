* A pull-up on A and a pull-down on B at N, which floats with A=1 and B=0, and an inverter from N to Y.
.subckt switch_tristate A B Y VGND VNB VPB VPWR
XP0 N A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN0 N B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP1 Y N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN1 Y N VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
