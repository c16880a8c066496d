module sta_constraints (clk, d, en, data, q, out);
    input clk;
    input d;
    input en;
    input data;
    output q;
    output out;

    wire gclk;

    sky130_fd_sc_hd__dlxtp_1 latch (.D(d), .GATE(clk), .Q(q));
    sky130_fd_sc_hd__dlclkp_4 gate (.CLK(clk), .GATE(en), .GCLK(gclk));
    sky130_fd_sc_hd__dfxtp_1 register (.CLK(gclk), .D(data), .Q(out));
endmodule
