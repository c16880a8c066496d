// A latch beside a ring of three inverters that runs while EN is high.
primitive functions_udp_latch (Q, D, GATE);
    output Q;
    input  D, GATE;
    reg    Q;

    table
    //  D  GATE : Q : Q+
        ?   0   : ? : - ;
        0   1   : ? : 0 ;
        1   1   : ? : 1 ;
        0   x   : 0 : 0 ;
        1   x   : 1 : 1 ;
    endtable
endprimitive

module functions_latch_ring (Q, Y, D, GATE, EN);
    output Q;
    output Y;
    input  D;
    input  GATE;
    input  EN;

    wire state, a, b, c, d;

    functions_udp_latch latch0 (state, D, GATE);
    buf                 buf0   (Q, state);
    and                 g0     (a, EN, d);
    not                 n0     (b, a);
    not                 n1     (c, b);
    not                 n2     (d, c);
    buf                 buf1   (Y, d);
endmodule
