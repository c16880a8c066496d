// A latch that is transparent while GATE_N is low, written with an active-low table.
primitive vericell_udp_latch_low (Q, D, GATE_N);
    output Q;
    input  D, GATE_N;
    reg    Q;

    table
    //  D  GATE_N : Q : Q+
        ?    1    : ? : - ;
        0    0    : ? : 0 ;
        1    0    : ? : 1 ;
        0    x    : 0 : 0 ;
        1    x    : 1 : 1 ;
    endtable
endprimitive

module vericell_latch_open_low (Q, D, GATE_N);
    output Q;
    input  D;
    input  GATE_N;

    wire state;

    vericell_udp_latch_low latch0 (state, D, GATE_N);
    buf                    buf0   (Q, state);
endmodule
