* Three inverters in a ring, enabled by a NAND stage on EN.
.subckt switch_ring EN Y VGND VNB VPB VPWR
XP0 N0 EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XP1 N0 Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN0 N0 EN S0 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XN1 S0 Y VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP2 N1 N0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN2 N1 N0 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP3 Y N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN3 Y N1 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
