// The kit's power-pin latch UDP with its notifier left unconnected and its supplies as inputs.
module vericell_latch_pp (Q, D, GATE, VPWR, VGND);
    output Q;
    input  D, GATE, VPWR, VGND;

    wire state;

    sky130_fd_sc_hd__udp_dlatch$P_pp$PG$N dlatch0 (state, D, GATE, , VPWR, VGND);
    buf                                   buf0    (Q, state);
endmodule
