* A known capacitor on A, with Y held low through 1k.
.subckt flow_cap A VGND VNB VPB VPWR Y
c1 A VGND 5f
r1 Y VGND 1k
.ends

.subckt flow_cap10 A VGND VNB VPB VPWR Y
c1 A VGND 10f
r1 Y VGND 1k
.ends
