// bowl_xor2dr_1: generated from its description by bowl.verilog; do not edit
`timescale 1ns / 1ps
`default_nettype none
module bowl_xor2dr_1 (
    A,
    A_N,
    B,
    B_N,
    X,
    X_N
`ifdef USE_POWER_PINS
    , VPWR
    , VGND
    , VPB
    , VNB
`endif
);
    input wire A;
    input wire A_N;
    input wire B;
    input wire B_N;
    output wire X;
    output wire X_N;
`ifdef USE_POWER_PINS
    inout wire VPWR;
    inout wire VGND;
    inout wire VPB;
    inout wire VNB;
`endif
    assign X = A ^ B;
    assign X_N = ~(A ^ B);
    specify
        (A => X) = (0.2031, 0.2102);
        (B => X) = (0.2060, 0.2449);
        (A => X_N) = (0.2003, 0.2059);
        (B => X_N) = (0.2046, 0.2409);
    endspecify
endmodule
`default_nettype wire
