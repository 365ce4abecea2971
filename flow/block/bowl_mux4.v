// Dual-rail four-input multiplexer built from Bowl row cells. Each rail is a two-level tree of
// bowl_ptm_1, and each level inverts, so Y = S1 ? (S0 ? D3 : D2) : (S0 ? D1 : D0) comes out true
// and Y_N complemented. bowl_dly_1 gives each select its complement.
module bowl_mux4 (
    input  wire D0,
    input  wire D0_N,
    input  wire D1,
    input  wire D1_N,
    input  wire D2,
    input  wire D2_N,
    input  wire D3,
    input  wire D3_N,
    input  wire S0,
    input  wire S1,
    output wire Y,
    output wire Y_N
);
    wire s0_n, s1_n;
    wire low, low_n, high, high_n;

    // select complements
    bowl_dly_1 select0 (.A(S0), .Y(s0_n));
    bowl_dly_1 select1 (.A(S1), .Y(s1_n));

    // first level, inverted out
    bowl_ptm_1 low_true (.A0(D0), .A1(D1), .S(S0), .S_N(s0_n), .Y(low_n));
    bowl_ptm_1 low_false (.A0(D0_N), .A1(D1_N), .S(S0), .S_N(s0_n), .Y(low));
    bowl_ptm_1 high_true (.A0(D2), .A1(D3), .S(S0), .S_N(s0_n), .Y(high_n));
    bowl_ptm_1 high_false (.A0(D2_N), .A1(D3_N), .S(S0), .S_N(s0_n), .Y(high));

    // second level, true again
    bowl_ptm_1 out_true (.A0(low_n), .A1(high_n), .S(S1), .S_N(s1_n), .Y(Y));
    bowl_ptm_1 out_false (.A0(low), .A1(high), .S(S1), .S_N(s1_n), .Y(Y_N));
endmodule
