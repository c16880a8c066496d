// Three inverters closed into a ring through an AND gate; the ring runs while EN is high.
module vericell_ring (Y, EN);
    output Y;
    input  EN;

    wire a, b, c, d;

    and g0 (a, EN, d);
    not n0 (b, a);
    not n1 (c, b);
    not n2 (d, c);
    buf b0 (Y, d);
endmodule
