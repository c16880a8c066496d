// Three gates in a row: a change on A takes exactly three evaluations to reach Y.
module vericell_chain (Y, A);
    output Y;
    input  A;

    wire n1, n2;

    buf b0 (n1, A);
    buf b1 (n2, n1);
    not n0 (Y, n2);
endmodule
