* A 10k resistor from A to Y; the deck's load capacitor on Y makes the RC.
.subckt flow_rc A VGND VNB VPB VPWR Y
r1 A Y 10k
.ends
