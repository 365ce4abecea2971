// bowl_and2dr_1: generated from its description by bowl.verilog; do not edit
`timescale 1ns / 1ps
`default_nettype none
module bowl_and2dr_1 (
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
    assign X = A & B;
    assign X_N = ~(A & B);
    specify
        (A => X) = (0.2448, 0.2405);
        (B => X) = (0.2455, 0.2529);
        (A => X_N) = (0.2545, 0.2583);
        (B => X_N) = (0.2756, 0.2948);
    endspecify
endmodule
`default_nettype wire
