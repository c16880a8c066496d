// A level row and an edge row that both match a rising C, in both orders; the level row must win.
primitive vericell_level_first (Q, D, C);
    output Q;
    input  D, C;
    reg    Q;

    table
    //  D   C   : Q : Q+
        ?   1   : ? : 1 ;
        ?  (01) : ? : 0 ;
        ?   0   : ? : - ;
    endtable
endprimitive

primitive vericell_edge_first (Q, D, C);
    output Q;
    input  D, C;
    reg    Q;

    table
    //  D   C   : Q : Q+
        ?  (01) : ? : 0 ;
        ?   1   : ? : 1 ;
        ?   0   : ? : - ;
    endtable
endprimitive

primitive vericell_edge_only (Q, D, C);
    output Q;
    input  D, C;
    reg    Q;

    table
    //  D   C   : Q : Q+
        ?  (01) : ? : 0 ;
        ?   0   : ? : - ;
    endtable
endprimitive
