// Circuit A of the counter deck: the block's (4,2) counter with no delay cells, so COUT and CO take their
// data rails straight from their inputs. It sits on the block's bench, with the same input inverters, the
// same spare cells and a second copy of itself as the load, with A = S, B = CO, CIN = COUT and C and D held
// low.
// LVS reads net names without case, so no inner net may share a port's name in another case.
module bowl_counter (
    input  wire A,
    input  wire A_N,
    input  wire B,
    input  wire B_N,
    input  wire C,
    input  wire C_N,
    input  wire D,
    input  wire D_N,
    input  wire CIN,
    input  wire CIN_N,
    output wire S,
    output wire S_N,
    output wire CO,
    output wire CO_N,
    output wire COUT,
    output wire COUT_N,
    output wire S2,
    output wire S2_N,
    output wire CO2,
    output wire CO2_N,
    output wire COUT2,
    output wire COUT2_N,
    output wire SPARE
);
    wire in_a, in_a_n, in_b, in_b_n, in_c, in_c_n, in_d, in_d_n;
    wire held_hi, held_lo;
    wire first_t1, first_t1_n, first_t2, first_t2_n, first_t, first_t_n;
    wire second_t1, second_t1_n, second_t2, second_t2_n, second_t, second_t_n;
    wire spare1, spare2, spare3, spare3_n, spare4;

    // input inverters
    bowl_inv_1 drive_a (.A(A_N), .Y(in_a));
    bowl_inv_1 drive_a_n (.A(A), .Y(in_a_n));
    bowl_inv_1 drive_b (.A(B_N), .Y(in_b));
    bowl_inv_1 drive_b_n (.A(B), .Y(in_b_n));
    bowl_inv_1 drive_c (.A(C_N), .Y(in_c));
    bowl_inv_1 drive_c_n (.A(C), .Y(in_c_n));
    bowl_inv_1 drive_d (.A(D_N), .Y(in_d));
    bowl_inv_1 drive_d_n (.A(D), .Y(in_d_n));

    // held levels for the second copy and the spare chain
    bowl_tie_1 hold (.HI(held_hi), .LO(held_lo));

    // first copy, first stage: t1 = A ^ B, t2 = C ^ D
    bowl_xor2dr_1 first_sum01 (.A(in_a), .A_N(in_a_n), .B(in_b), .B_N(in_b_n), .X(first_t1), .X_N(first_t1_n));
    bowl_xor2dr_1 first_sum23 (.A(in_c), .A_N(in_c_n), .B(in_d), .B_N(in_d_n), .X(first_t2), .X_N(first_t2_n));

    // first copy, second stage: t = t1 ^ t2, COUT = t1 ? C : A
    bowl_xor2dr_1 first_sum0123 (.A(first_t1), .A_N(first_t1_n), .B(first_t2), .B_N(first_t2_n), .X(first_t),
                                 .X_N(first_t_n));
    bowl_ptm_1 first_carry_out (.A0(in_a_n), .A1(in_c_n), .S(first_t1), .S_N(first_t1_n), .Y(COUT));
    bowl_ptm_1 first_carry_out_n (.A0(in_a), .A1(in_c), .S(first_t1), .S_N(first_t1_n), .Y(COUT_N));

    // first copy, third stage: S = t ^ CIN, CO = t ? CIN : D
    bowl_xor2dr_1 first_sum (.A(CIN), .A_N(CIN_N), .B(first_t), .B_N(first_t_n), .X(S), .X_N(S_N));
    bowl_ptm_1 first_carry (.A0(in_d_n), .A1(CIN_N), .S(first_t), .S_N(first_t_n), .Y(CO));
    bowl_ptm_1 first_carry_n (.A0(in_d), .A1(CIN), .S(first_t), .S_N(first_t_n), .Y(CO_N));

    // second copy, first stage, on A = S, B = CO and C = D = 0
    bowl_xor2dr_1 second_sum01 (.A(S), .A_N(S_N), .B(CO), .B_N(CO_N), .X(second_t1), .X_N(second_t1_n));
    bowl_xor2dr_1 second_sum23 (.A(held_lo), .A_N(held_hi), .B(held_lo), .B_N(held_hi), .X(second_t2),
                                .X_N(second_t2_n));

    // second copy, second stage
    bowl_xor2dr_1 second_sum0123 (.A(second_t1), .A_N(second_t1_n), .B(second_t2), .B_N(second_t2_n), .X(second_t),
                                  .X_N(second_t_n));
    bowl_ptm_1 second_carry_out (.A0(S_N), .A1(held_hi), .S(second_t1), .S_N(second_t1_n), .Y(COUT2));
    bowl_ptm_1 second_carry_out_n (.A0(S), .A1(held_lo), .S(second_t1), .S_N(second_t1_n), .Y(COUT2_N));

    // second copy, third stage, on CIN = COUT
    bowl_xor2dr_1 second_sum (.A(COUT), .A_N(COUT_N), .B(second_t), .B_N(second_t_n), .X(S2), .X_N(S2_N));
    bowl_ptm_1 second_carry (.A0(held_hi), .A1(COUT_N), .S(second_t), .S_N(second_t_n), .Y(CO2));
    bowl_ptm_1 second_carry_n (.A0(held_lo), .A1(COUT), .S(second_t), .S_N(second_t_n), .Y(CO2_N));

    // The other row cells sit in a chain on the tie's high output, so SPARE is held at 0. The and cell's
    // X_N has no load, because the chain has one end.
    bowl_buf_1 spare_buf_1 (.A(held_hi), .X(spare1));
    bowl_inv_2 spare_inv_2 (.A(spare1), .Y(spare2));
    bowl_and2dr_1 spare_and (.A(spare1), .A_N(spare2), .B(held_hi), .B_N(held_lo), .X(spare3), .X_N(spare3_n));
    bowl_buf_2 spare_buf_2 (.A(spare3), .X(spare4));
    bowl_inv_4 spare_inv_4 (.A(spare4), .Y(SPARE));
endmodule
