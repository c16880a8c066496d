* Q is the lesser of D and GATE, so a D rise after a GATE fall lifts Q to a peak set by their skew.
.subckt constraint_min D GATE VGND VNB VPB VPWR Q
bq Q VGND v=min(v(D, VGND), v(GATE, VGND))
.ends
