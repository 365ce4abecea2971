// bowl_buf_1: generated from its description by bowl.verilog; do not edit
`timescale 1ns / 1ps
`default_nettype none
module bowl_buf_1 (
    A,
    X
`ifdef USE_POWER_PINS
    , VPWR
    , VGND
    , VPB
    , VNB
`endif
);
    input wire A;
    output wire X;
`ifdef USE_POWER_PINS
    inout wire VPWR;
    inout wire VGND;
    inout wire VPB;
    inout wire VNB;
`endif
    assign X = A;
    specify
        (A => X) = (0.1660, 0.1643);
    endspecify
endmodule
`default_nettype wire
