* An inverter whose pull-down names a model that is no sky130 transistor.
.subckt switch_unknown_model A Y VGND VNB VPB VPWR
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN0 Y A VGND VNB sky130_fd_pr__res_generic_nd w=420000u l=150000u
.ends
