// One multiplier column in dual rail: four partial products P0..P3 = A[i] & B[i] from bowl_and2dr_1
// feed a (4,2) counter that gives S + 2 (CO + COUT) = P0 + P1 + P2 + P3, with CIN held low by a
// bowl_tie_1. Every input rail comes in through a bowl_inv_1, as the counter's benches drive it, so a
// port drives the complement of its own rail. Every path from a partial product to S or CO takes three
// pass-and-inverter stages and to COUT two, with CIN entering at the third stage undelayed, so that
// COUT can feed the next column's CIN. bowl_dly_1 inverts, so a rail delayed by one stage comes from
// its complement. The other row cells sit in a chain on the tie cell's high output, which SPARE shows.
// LVS reads net names without case, so no inner net shares a port's name in another case.
module bowl_column (
    input  wire [3:0] A,
    input  wire [3:0] A_N,
    input  wire [3:0] B,
    input  wire [3:0] B_N,
    output wire S,
    output wire S_N,
    output wire CO,
    output wire CO_N,
    output wire COUT,
    output wire COUT_N,
    output wire SPARE
);
    wire [3:0] in_a, in_a_n, in_b, in_b_n;
    wire [3:0] p, p_n;
    wire cin, cin_n;
    wire t1, t1_n, t2, t2_n, t, t_n;
    wire p0_late, p0_late_n, p2_late, p2_late_n;
    wire p3_late, p3_late_n, p3_later, p3_later_n;
    wire spare1, spare2, spare3;

    // input inverters
    bowl_inv_1 drive_a0 (.A(A_N[0]), .Y(in_a[0]));
    bowl_inv_1 drive_a0_n (.A(A[0]), .Y(in_a_n[0]));
    bowl_inv_1 drive_a1 (.A(A_N[1]), .Y(in_a[1]));
    bowl_inv_1 drive_a1_n (.A(A[1]), .Y(in_a_n[1]));
    bowl_inv_1 drive_a2 (.A(A_N[2]), .Y(in_a[2]));
    bowl_inv_1 drive_a2_n (.A(A[2]), .Y(in_a_n[2]));
    bowl_inv_1 drive_a3 (.A(A_N[3]), .Y(in_a[3]));
    bowl_inv_1 drive_a3_n (.A(A[3]), .Y(in_a_n[3]));
    bowl_inv_1 drive_b0 (.A(B_N[0]), .Y(in_b[0]));
    bowl_inv_1 drive_b0_n (.A(B[0]), .Y(in_b_n[0]));
    bowl_inv_1 drive_b1 (.A(B_N[1]), .Y(in_b[1]));
    bowl_inv_1 drive_b1_n (.A(B[1]), .Y(in_b_n[1]));
    bowl_inv_1 drive_b2 (.A(B_N[2]), .Y(in_b[2]));
    bowl_inv_1 drive_b2_n (.A(B[2]), .Y(in_b_n[2]));
    bowl_inv_1 drive_b3 (.A(B_N[3]), .Y(in_b[3]));
    bowl_inv_1 drive_b3_n (.A(B[3]), .Y(in_b_n[3]));

    // the carry in, held low
    bowl_tie_1 hold (.HI(cin_n), .LO(cin));

    // partial products
    bowl_and2dr_1 product0 (.A(in_a[0]), .A_N(in_a_n[0]), .B(in_b[0]), .B_N(in_b_n[0]), .X(p[0]), .X_N(p_n[0]));
    bowl_and2dr_1 product1 (.A(in_a[1]), .A_N(in_a_n[1]), .B(in_b[1]), .B_N(in_b_n[1]), .X(p[1]), .X_N(p_n[1]));
    bowl_and2dr_1 product2 (.A(in_a[2]), .A_N(in_a_n[2]), .B(in_b[2]), .B_N(in_b_n[2]), .X(p[2]), .X_N(p_n[2]));
    bowl_and2dr_1 product3 (.A(in_a[3]), .A_N(in_a_n[3]), .B(in_b[3]), .B_N(in_b_n[3]), .X(p[3]), .X_N(p_n[3]));

    // first stage: t1 = P0 ^ P1, t2 = P2 ^ P3
    bowl_xor2dr_1 sum01 (.A(p[0]), .A_N(p_n[0]), .B(p[1]), .B_N(p_n[1]), .X(t1), .X_N(t1_n));
    bowl_xor2dr_1 sum23 (.A(p[2]), .A_N(p_n[2]), .B(p[3]), .B_N(p_n[3]), .X(t2), .X_N(t2_n));

    // first-stage delays on the data of the COUT mux and of the CO mux
    bowl_dly_1 late0 (.A(p_n[0]), .Y(p0_late));
    bowl_dly_1 late0_n (.A(p[0]), .Y(p0_late_n));
    bowl_dly_1 late2 (.A(p_n[2]), .Y(p2_late));
    bowl_dly_1 late2_n (.A(p[2]), .Y(p2_late_n));
    bowl_dly_1 late3 (.A(p_n[3]), .Y(p3_late));
    bowl_dly_1 late3_n (.A(p[3]), .Y(p3_late_n));

    // second stage: t = t1 ^ t2, COUT = t1 ? P2 : P0, and P3 one stage later again
    bowl_xor2dr_1 sum0123 (.A(t1), .A_N(t1_n), .B(t2), .B_N(t2_n), .X(t), .X_N(t_n));
    bowl_ptm_1 carry_out (.A0(p0_late_n), .A1(p2_late_n), .S(t1), .S_N(t1_n), .Y(COUT));
    bowl_ptm_1 carry_out_n (.A0(p0_late), .A1(p2_late), .S(t1), .S_N(t1_n), .Y(COUT_N));
    bowl_dly_1 later3 (.A(p3_late_n), .Y(p3_later));
    bowl_dly_1 later3_n (.A(p3_late), .Y(p3_later_n));

    // third stage: S = t ^ CIN, CO = t ? CIN : P3
    bowl_xor2dr_1 sum (.A(cin), .A_N(cin_n), .B(t), .B_N(t_n), .X(S), .X_N(S_N));
    bowl_ptm_1 carry (.A0(p3_later_n), .A1(cin_n), .S(t), .S_N(t_n), .Y(CO));
    bowl_ptm_1 carry_n (.A0(p3_later), .A1(cin), .S(t), .S_N(t_n), .Y(CO_N));

    // the other row cells, on held nets
    bowl_buf_1 spare_buf_1 (.A(cin_n), .X(spare1));
    bowl_inv_2 spare_inv_2 (.A(spare1), .Y(spare2));
    bowl_buf_2 spare_buf_2 (.A(spare2), .X(spare3));
    bowl_inv_4 spare_inv_4 (.A(spare3), .Y(SPARE));
endmodule
