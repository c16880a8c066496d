* An inverter whose pull-down is a poly resistor, which is not a transistor model.
.subckt case_inverter A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__res_generic_po w=650000u l=150000u
.ends
