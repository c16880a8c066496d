// A clocked bit with a level reset, which wins over the clock edge rows that also match while it is high.
// The reset released while C is high has no row and D moving while C is high gives x, so a settle can end
// in x in two ways.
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

module stepverilog_edge_level_cell (Q, QN, D, C, R);
    output Q;
    output QN;
    input  D;
    input  C;
    input  R;

    wire stored;

    stepverilog_edge_level edge_level0 (stored, D, C, R);
    buf                    buf0        (Q, stored);
    not                    not0        (QN, stored);

endmodule
