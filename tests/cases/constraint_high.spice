* Q is tied to VPWR, so a check that Q stays low never passes.
.subckt constraint_high D GATE VGND VNB VPB VPWR Q
rq Q VPWR 1
.ends
