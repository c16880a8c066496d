`timescale 1ns / 1ps

primitive sky130_fd_sc_hd__udp_dlatch$P (
    Q   ,
    D   ,
    GATE
);

    output Q   ;
    input  D   ;
    input  GATE;

    reg Q;

    table

         ?   0   :  ?  :  -    ;
         0   1   :  ?  :  0    ;
         1   1   :  ?  :  1    ;
         0   x   :  0  :  0    ;
         1   x   :  1  :  1    ;
    endtable
endprimitive

module sky130_fd_sc_hd__sdlclkp_2 (
    GCLK,
    SCE ,
    GATE,
    CLK
);

    output GCLK;
    input  SCE ;
    input  GATE;
    input  CLK ;

    wire m0      ;
    wire m0n     ;
    wire clkn    ;
    wire SCE_GATE;

    not                           not0    (m0n     , m0             );
    not                           not1    (clkn    , CLK            );
    nor                           nor0    (SCE_GATE, GATE, SCE      );
    sky130_fd_sc_hd__udp_dlatch$P dlatch0 (m0      , SCE_GATE, clkn );
    and                           and0    (GCLK    , m0n, CLK       );

    specify
        (CLK +=> GCLK) = (0.0804:0.1850:1.3103, 0.0888:0.2595:1.0449);
        $setuphold(posedge CLK &&& (SCE == 1'b0), negedge GATE &&& (SCE == 1'b0), 0.0677:0.2534:0.5507, -0.5057:-0.2908:-0.0609);
        $setuphold(posedge CLK &&& (GATE == 1'b0), negedge SCE &&& (GATE == 1'b0), 0.0796:0.2949:0.5268, -0.4880:-0.2839:-0.0730);
    endspecify

endmodule
