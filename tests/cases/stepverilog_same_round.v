// One input drives both the clock and the reset of the edge-level bit, so both change in the same round.
primitive stepverilog_edge_level (Q, D, C, R);
    output Q;
    input  D, C, R;
    reg    Q;

    table
    //  D   C    R   : Q : Q+
        ?   ?    1   : ? : 0 ;
        ?   0   (10) : ? : - ;
        0  (01)  ?   : ? : 0 ;
        1  (01)  ?   : ? : 1 ;
        ?  (10)  0   : ? : - ;
        *   0    0   : ? : - ;
        *   1    0   : ? : x ;
    endtable
endprimitive

module stepverilog_same_round (Q, A, B);
    output Q;
    input  A;
    input  B;

    stepverilog_edge_level edge_level0 (Q, A, B, B);

endmodule
