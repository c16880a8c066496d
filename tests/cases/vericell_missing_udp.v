// An instance of a UDP that is defined nowhere.
module vericell_missing_udp (Q, D, GATE);
    output Q;
    input  D, GATE;

    vericell_udp_absent latch0 (Q, D, GATE);
endmodule
