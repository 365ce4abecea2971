// bowl_ptm_1: generated from its description by bowl.verilog; do not edit
`timescale 1ns / 1ps
`default_nettype none
module bowl_ptm_1 (
    A0,
    A1,
    S,
    S_N,
    Y
`ifdef USE_POWER_PINS
    , VPWR
    , VGND
    , VPB
    , VNB
`endif
);
    input wire A0;
    input wire A1;
    input wire S;
    input wire S_N;
    output wire Y;
`ifdef USE_POWER_PINS
    inout wire VPWR;
    inout wire VGND;
    inout wire VPB;
    inout wire VNB;
`endif
    assign Y = ~(S ? A1 : A0);
    specify
        (A0 => Y) = (0.1833, 0.2080);
        (A1 => Y) = (0.1825, 0.2062);
        (S => Y) = (0.1886, 0.2476);
    endspecify
endmodule
`default_nettype wire
