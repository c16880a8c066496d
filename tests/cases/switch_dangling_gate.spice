* An inverter whose gate net G is neither a port nor driven by any channel.
.subckt switch_dangling_gate A Y VGND VNB VPB VPWR
XP0 Y G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
