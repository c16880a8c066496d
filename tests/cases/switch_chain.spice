* Four inverters in a chain, one unit delay each.
.subckt switch_chain A Y VGND VNB VPB VPWR
XP0 N0 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN0 N0 A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP1 N1 N0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN1 N1 N0 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP2 N2 N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN2 N2 N1 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP3 Y N2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN3 Y N2 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
