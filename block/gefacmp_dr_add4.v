// gefacmp_dr_add4: 4-bit dual-rail adder with four-phase return-to-zero
// handshake, and a bank of single-rail ripple adders on their own inputs
module gefacmp_dr_add4 (
    input  [3:0] a_t,
    input  [3:0] a_f,
    input  [3:0] b_t,
    input  [3:0] b_f,
    input        ci_t,
    input        ci_f,
    output [3:0] s_t,
    output [3:0] s_f,
    output       co_t,
    output       co_f,
    output       ack,
    input        rst_n,
    input  [3:0] x,
    input  [3:0] y,
    input        z,
    output [3:0] ms,
    output       mco,
    output [3:0] ps,
    output       pco
);

    wire [3:0] a_n, b_n;
    wire       ci_n;
    wire [4:1] c, c_n;
    wire [3:0] sum, sum_n;
    wire [8:0] in_valid;
    wire [7:0] in_done;
    wire [1:0] delay;
    wire       go;
    wire [4:0] en_t, en_f, out_valid;
    wire [3:0] out_done;
    wire [2:0] mc, pc;

    // cpl inputs: the true rail and its inverse, never a spacer
    sg13g2_inv_1 u_inv_a0 (.A(a_t[0]), .Y(a_n[0]));
    sg13g2_inv_1 u_inv_a1 (.A(a_t[1]), .Y(a_n[1]));
    sg13g2_inv_1 u_inv_a2 (.A(a_t[2]), .Y(a_n[2]));
    sg13g2_inv_1 u_inv_a3 (.A(a_t[3]), .Y(a_n[3]));
    sg13g2_inv_1 u_inv_b0 (.A(b_t[0]), .Y(b_n[0]));
    sg13g2_inv_1 u_inv_b1 (.A(b_t[1]), .Y(b_n[1]));
    sg13g2_inv_1 u_inv_b2 (.A(b_t[2]), .Y(b_n[2]));
    sg13g2_inv_1 u_inv_b3 (.A(b_t[3]), .Y(b_n[3]));
    sg13g2_inv_1 u_inv_ci (.A(ci_t),   .Y(ci_n));

    // carry chain
    gefacmp_fa_cpl_1 u_cpl0 (.A(a_t[0]), .A_N(a_n[0]), .B(b_t[0]), .B_N(b_n[0]),
        .CI(ci_t), .CI_N(ci_n), .S(sum[0]), .S_N(sum_n[0]), .CO(c[1]), .CO_N(c_n[1]));
    gefacmp_fa_cpl_1 u_cpl1 (.A(a_t[1]), .A_N(a_n[1]), .B(b_t[1]), .B_N(b_n[1]),
        .CI(c[1]), .CI_N(c_n[1]), .S(sum[1]), .S_N(sum_n[1]), .CO(c[2]), .CO_N(c_n[2]));
    gefacmp_fa_cpl_1 u_cpl2 (.A(a_t[2]), .A_N(a_n[2]), .B(b_t[2]), .B_N(b_n[2]),
        .CI(c[2]), .CI_N(c_n[2]), .S(sum[2]), .S_N(sum_n[2]), .CO(c[3]), .CO_N(c_n[3]));
    gefacmp_fa_cpl_1 u_cpl3 (.A(a_t[3]), .A_N(a_n[3]), .B(b_t[3]), .B_N(b_n[3]),
        .CI(c[3]), .CI_N(c_n[3]), .S(sum[3]), .S_N(sum_n[3]), .CO(c[4]), .CO_N(c_n[4]));

    // input completion
    sg13g2_or2_1 u_valid_a0 (.A(a_t[0]), .B(a_f[0]), .X(in_valid[0]));
    sg13g2_or2_1 u_valid_b0 (.A(b_t[0]), .B(b_f[0]), .X(in_valid[1]));
    sg13g2_or2_1 u_valid_a1 (.A(a_t[1]), .B(a_f[1]), .X(in_valid[2]));
    sg13g2_or2_1 u_valid_b1 (.A(b_t[1]), .B(b_f[1]), .X(in_valid[3]));
    sg13g2_or2_1 u_valid_a2 (.A(a_t[2]), .B(a_f[2]), .X(in_valid[4]));
    sg13g2_or2_1 u_valid_b2 (.A(b_t[2]), .B(b_f[2]), .X(in_valid[5]));
    sg13g2_or2_1 u_valid_a3 (.A(a_t[3]), .B(a_f[3]), .X(in_valid[6]));
    sg13g2_or2_1 u_valid_b3 (.A(b_t[3]), .B(b_f[3]), .X(in_valid[7]));
    sg13g2_or2_1 u_valid_ci (.A(ci_t),   .B(ci_f),   .X(in_valid[8]));

    // the carry input joins at the root, where its ripple is longest
    gefacmp_c2r_1 u_in_done0 (.A(in_valid[0]), .B(in_valid[1]), .RESET_B(rst_n), .Q(in_done[0]));
    gefacmp_c2r_1 u_in_done1 (.A(in_valid[2]), .B(in_valid[3]), .RESET_B(rst_n), .Q(in_done[1]));
    gefacmp_c2r_1 u_in_done2 (.A(in_valid[4]), .B(in_valid[5]), .RESET_B(rst_n), .Q(in_done[2]));
    gefacmp_c2r_1 u_in_done3 (.A(in_valid[6]), .B(in_valid[7]), .RESET_B(rst_n), .Q(in_done[3]));
    gefacmp_c2r_1 u_in_done4 (.A(in_done[0]),  .B(in_done[1]),  .RESET_B(rst_n), .Q(in_done[4]));
    gefacmp_c2r_1 u_in_done5 (.A(in_done[2]),  .B(in_done[3]),  .RESET_B(rst_n), .Q(in_done[5]));
    gefacmp_c2r_1 u_in_done6 (.A(in_done[4]),  .B(in_done[5]),  .RESET_B(rst_n), .Q(in_done[6]));
    gefacmp_c2r_1 u_in_done7 (.A(in_done[6]),  .B(in_valid[8]), .RESET_B(rst_n), .Q(in_done[7]));

    // matched delay
    sg13g2_dlygate4sd3_1 u_delay0 (.A(in_done[7]), .X(delay[0]));
    sg13g2_dlygate4sd3_1 u_delay1 (.A(delay[0]),   .X(delay[1]));
    sg13g2_buf_2         u_go     (.A(delay[1]),   .X(go));

    // output rails: a rail sets only while the other one is low
    sg13g2_nor2b_1 u_en_t0 (.A(s_f[0]), .B_N(go), .Y(en_t[0]));
    sg13g2_nor2b_1 u_en_f0 (.A(s_t[0]), .B_N(go), .Y(en_f[0]));
    sg13g2_nor2b_1 u_en_t1 (.A(s_f[1]), .B_N(go), .Y(en_t[1]));
    sg13g2_nor2b_1 u_en_f1 (.A(s_t[1]), .B_N(go), .Y(en_f[1]));
    sg13g2_nor2b_1 u_en_t2 (.A(s_f[2]), .B_N(go), .Y(en_t[2]));
    sg13g2_nor2b_1 u_en_f2 (.A(s_t[2]), .B_N(go), .Y(en_f[2]));
    sg13g2_nor2b_1 u_en_t3 (.A(s_f[3]), .B_N(go), .Y(en_t[3]));
    sg13g2_nor2b_1 u_en_f3 (.A(s_t[3]), .B_N(go), .Y(en_f[3]));
    sg13g2_nor2b_1 u_en_t4 (.A(co_f), .B_N(go), .Y(en_t[4]));
    sg13g2_nor2b_1 u_en_f4 (.A(co_t), .B_N(go), .Y(en_f[4]));

    gefacmp_c2p_1 u_q_t0 (.A(en_t[0]), .B(sum[0]),   .Q(s_t[0]));
    gefacmp_c2p_1 u_q_f0 (.A(en_f[0]), .B(sum_n[0]), .Q(s_f[0]));
    gefacmp_c2p_1 u_q_t1 (.A(en_t[1]), .B(sum[1]),   .Q(s_t[1]));
    gefacmp_c2p_1 u_q_f1 (.A(en_f[1]), .B(sum_n[1]), .Q(s_f[1]));
    gefacmp_c2p_1 u_q_t2 (.A(en_t[2]), .B(sum[2]),   .Q(s_t[2]));
    gefacmp_c2p_1 u_q_f2 (.A(en_f[2]), .B(sum_n[2]), .Q(s_f[2]));
    gefacmp_c2p_1 u_q_t3 (.A(en_t[3]), .B(sum[3]),   .Q(s_t[3]));
    gefacmp_c2p_1 u_q_f3 (.A(en_f[3]), .B(sum_n[3]), .Q(s_f[3]));
    gefacmp_c2p_1 u_q_t4 (.A(en_t[4]), .B(c[4]),     .Q(co_t));
    gefacmp_c2p_1 u_q_f4 (.A(en_f[4]), .B(c_n[4]),   .Q(co_f));

    // output completion and acknowledge
    sg13g2_or2_1 u_valid_s0 (.A(s_t[0]), .B(s_f[0]), .X(out_valid[0]));
    sg13g2_or2_1 u_valid_s1 (.A(s_t[1]), .B(s_f[1]), .X(out_valid[1]));
    sg13g2_or2_1 u_valid_s2 (.A(s_t[2]), .B(s_f[2]), .X(out_valid[2]));
    sg13g2_or2_1 u_valid_s3 (.A(s_t[3]), .B(s_f[3]), .X(out_valid[3]));
    sg13g2_or2_1 u_valid_co (.A(co_t),   .B(co_f),   .X(out_valid[4]));

    gefacmp_c2r_1 u_out_done0 (.A(out_valid[0]), .B(out_valid[1]), .RESET_B(rst_n), .Q(out_done[0]));
    gefacmp_c2r_1 u_out_done1 (.A(out_valid[2]), .B(out_valid[3]), .RESET_B(rst_n), .Q(out_done[1]));
    gefacmp_c2r_1 u_out_done2 (.A(out_done[0]),  .B(out_done[1]),  .RESET_B(rst_n), .Q(out_done[2]));
    gefacmp_c2r_1 u_out_done3 (.A(out_done[2]),  .B(out_valid[4]), .RESET_B(rst_n), .Q(ack));

    // bank: single-rail ripples on shared inputs
    gefacmp_fa_mirror_1 u_mirror0 (.A(x[0]), .B(y[0]), .CI(z),     .S(ms[0]), .CO(mc[0]));
    gefacmp_fa_mirror_1 u_mirror1 (.A(x[1]), .B(y[1]), .CI(mc[0]), .S(ms[1]), .CO(mc[1]));
    gefacmp_fa_mirror_1 u_mirror2 (.A(x[2]), .B(y[2]), .CI(mc[1]), .S(ms[2]), .CO(mc[2]));
    gefacmp_fa_mirror_1 u_mirror3 (.A(x[3]), .B(y[3]), .CI(mc[2]), .S(ms[3]), .CO(mco));

    gefacmp_fa_pt12_1 u_pt0 (.A(x[0]), .B(y[0]), .CI(z),     .S(ps[0]), .CO(pc[0]));
    gefacmp_fa_pt12_1 u_pt1 (.A(x[1]), .B(y[1]), .CI(pc[0]), .S(ps[1]), .CO(pc[1]));
    gefacmp_fa_pt12_1 u_pt2 (.A(x[2]), .B(y[2]), .CI(pc[1]), .S(ps[2]), .CO(pc[2]));
    gefacmp_fa_pt12_1 u_pt3 (.A(x[3]), .B(y[3]), .CI(pc[2]), .S(ps[3]), .CO(pco));

endmodule
