* A pull-up on A against a pull-down on B at Y, and Z driven through one switch or through two.
.subckt switch_fight A B C Y Z VGND VNB VPB VPWR
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP2 Z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN2 Z B S VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XN3 S C VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
