// A three-state buffer, which the reader does not model.
module vericell_unknown_gate (Y, A, EN);
    output Y;
    input  A, EN;

    bufif1 t0 (Y, A, EN);
endmodule
