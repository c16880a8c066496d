* A clock gate whose latch, open while CLK is low, stores GATE AND SCE; GCLK is CLK AND the latch.
.subckt functions_and_gate CLK GATE SCE GCLK VGND VNB VPB VPWR
XP0 CLKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN0 CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP1 EN_N GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XP2 EN_N SCE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN1 EN_N GATE S1 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XN2 S1 SCE VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XN3 M CLKB EN_N VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP3 M CLK EN_N VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XP4 M_N M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN4 M_N M VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP5 FB M_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN5 FB M_N VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XN6 M CLK FB VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP6 M CLKB FB VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XP7 G_N CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XP8 G_N M_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN7 G_N CLK S2 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XN8 S2 M_N VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP9 GCLK G_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN9 GCLK G_N VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
