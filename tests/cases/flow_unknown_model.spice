* An inverter whose transistors name models that no library defines.
.subckt flow_unknown_model A VGND VNB VPB VPWR Y
m1 Y A VPWR VPB nofet_p w=1u l=0.15u
m2 Y A VGND VNB nofet_n w=1u l=0.15u
.ends
