// bowl_tie_1: generated from its description by bowl.verilog; do not edit
`timescale 1ns / 1ps
`default_nettype none
module bowl_tie_1 (
    HI,
    LO
`ifdef USE_POWER_PINS
    , VPWR
    , VGND
    , VPB
    , VNB
`endif
);
    output wire HI;
    output wire LO;
`ifdef USE_POWER_PINS
    inout wire VPWR;
    inout wire VGND;
    inout wire VPB;
    inout wire VNB;
`endif
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
`default_nettype wire
