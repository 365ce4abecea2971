// bowl_inv_4: generated from its description by bowl.verilog; do not edit
`timescale 1ns / 1ps
`default_nettype none
module bowl_inv_4 (
    A,
    Y
`ifdef USE_POWER_PINS
    , VPWR
    , VGND
    , VPB
    , VNB
`endif
);
    input wire A;
    output wire Y;
`ifdef USE_POWER_PINS
    inout wire VPWR;
    inout wire VGND;
    inout wire VPB;
    inout wire VNB;
`endif
    assign Y = ~A;
    specify
        (A => Y) = (0.1094, 0.0718);
    endspecify
endmodule
`default_nettype wire
