* Q is the lesser of D and GATE, raised to 15% of VPWR halfway through every GATE edge.
.subckt constraint_glitch D GATE VGND VNB VPB VPWR Q
bq Q VGND v=max(min(v(D, VGND), v(GATE, VGND)), 0.3 * min(v(GATE, VGND), v(VPWR, GATE)))
.ends
