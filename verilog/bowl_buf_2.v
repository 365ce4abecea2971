// bowl_buf_2: generated from its description by bowl.verilog; do not edit
`timescale 1ns / 1ps
`default_nettype none
module bowl_buf_2 (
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
        (A => X) = (0.1651, 0.1793);
    endspecify
endmodule
`default_nettype wire
