// Row4 carry-save slice

module row4 (
    CK, CK_N,
    x, y0, y1, y2,
    p0, p1, s2, c2,
    x_out, y2_out
);
  input CK;
  input CK_N;
  input [3:0] x;
  input y0;
  input y1;
  input y2;
  output p0;
  output p1;
  output [3:0] s2;
  output [3:0] c2;
  output [3:0] x_out;
  output y2_out;

  // Odd stages take C on clk_c, even stages take C on clk_cb
  wire clk_c, clk_cb;
  wire tie_hi, tie_lo;

  wire pp0_0_n, pp0_1_n, pp0_2_n, pp0_3_n;
  wire pp1_0_n, pp1_1_n, pp1_2_n, pp1_3_n;
  wire pp0_1, pp0_2, pp0_3;
  wire pp1_0, pp1_1, pp1_2, pp1_3;

  wire x0_s1_n, x0_s2, x0_s3_n, x0_s4, x0_s5_n, x0_s6, x0_s7_n;
  wire x1_s1_n, x1_s2, x1_s3_n, x1_s4, x1_s5_n, x1_s6, x1_s7_n;
  wire x2_s1_n, x2_s2, x2_s3_n, x2_s4, x2_s5_n, x2_s5, x2_s6, x2_s7_n;
  wire x3_s1_n, x3_s2, x3_s3_n, x3_s4, x3_s5_n, x3_s5, x3_s6, x3_s7_n;
  wire y2_s1_n, y2_s2, y2_s3_n, y2_s4, y2_s5_n, y2_s6, y2_s7_n;
  wire y2_s5_n_bus, y2_s5_bus;

  wire ha0_n1, ha0_n2, ha0_and;
  wire ha1_n1, ha1_n2, ha1_and;
  wire ha2_a_n, ha2_b_n, ha2_xn, ha2_n1;
  wire ha3_b_n, ha3_xn, ha3_n1;
  wire s1_1, s1_2, s1_3;
  wire c1_0, c1_1, c1_2, c1_3;

  wire fa0_n1, fa0_n2, fa0_and, fa0_h, fa0_g;
  wire fa1_n1, fa1_n2, fa1_and, fa1_h, fa1_g;
  wire fa2_a_n, fa2_b_n, fa2_xn1, fa2_n1, fa2_h, fa2_g;
  wire fa3_b_n, fa3_xn1, fa3_n1, fa3_h, fa3_g;
  wire pp2_0, pp2_1, pp2_2, pp2_3, pp2_2_n, pp2_3_n;

  wire fa0_n3, fa0_n4, fa0_hp, fa0_g_n;
  wire fa1_n3, fa1_n4, fa1_hp, fa1_g_n;
  wire fa2_h_n, fa2_xn2, fa2_n3, fa2_g_n;
  wire fa3_h_n, fa3_xn2, fa3_n3, fa3_g_n;

  // Clock drivers
  gecas16__clkinv_16 clk_c_drv  (.A(CK_N), .Y(clk_c));
  gecas16__clkinv_16 clk_cb_drv (.A(CK),   .Y(clk_cb));

  // Constants for pp0[4] and s1[4]
  gecas16__tie_1 tie (.HI(tie_hi), .LO(tie_lo));

  // Partial products of y0, stages 1 and 2
  gecas16__c2nand2_1 pp0_0_s1_nand (.A(x[0]), .B(y0), .C(clk_c), .CB(clk_cb), .Y(pp0_0_n));
  gecas16__c2nand2_1 pp0_1_s1_nand (.A(x[1]), .B(y0), .C(clk_c), .CB(clk_cb), .Y(pp0_1_n));
  gecas16__c2nand2_1 pp0_2_s1_nand (.A(x[2]), .B(y0), .C(clk_c), .CB(clk_cb), .Y(pp0_2_n));
  gecas16__c2nand2_1 pp0_3_s1_nand (.A(x[3]), .B(y0), .C(clk_c), .CB(clk_cb), .Y(pp0_3_n));
  gecas16__c2lat_2   pp0_0_s2_lat  (.D(pp0_0_n), .C(clk_cb), .CB(clk_c), .Y(p0));
  gecas16__c2lat_1   pp0_1_s2_lat  (.D(pp0_1_n), .C(clk_cb), .CB(clk_c), .Y(pp0_1));
  gecas16__c2lat_1   pp0_2_s2_lat  (.D(pp0_2_n), .C(clk_cb), .CB(clk_c), .Y(pp0_2));
  gecas16__c2lat_2   pp0_3_s2_lat  (.D(pp0_3_n), .C(clk_cb), .CB(clk_c), .Y(pp0_3));

  // Partial products of y1, stages 1 and 2
  gecas16__c2nand2_1 pp1_0_s1_nand (.A(x[0]), .B(y1), .C(clk_c), .CB(clk_cb), .Y(pp1_0_n));
  gecas16__c2nand2_1 pp1_1_s1_nand (.A(x[1]), .B(y1), .C(clk_c), .CB(clk_cb), .Y(pp1_1_n));
  gecas16__c2nand2_1 pp1_2_s1_nand (.A(x[2]), .B(y1), .C(clk_c), .CB(clk_cb), .Y(pp1_2_n));
  gecas16__c2nand2_1 pp1_3_s1_nand (.A(x[3]), .B(y1), .C(clk_c), .CB(clk_cb), .Y(pp1_3_n));
  gecas16__c2lat_1   pp1_0_s2_lat  (.D(pp1_0_n), .C(clk_cb), .CB(clk_c), .Y(pp1_0));
  gecas16__c2lat_1   pp1_1_s2_lat  (.D(pp1_1_n), .C(clk_cb), .CB(clk_c), .Y(pp1_1));
  gecas16__c2lat_2   pp1_2_s2_lat  (.D(pp1_2_n), .C(clk_cb), .CB(clk_c), .Y(pp1_2));
  gecas16__c2lat_2   pp1_3_s2_lat  (.D(pp1_3_n), .C(clk_cb), .CB(clk_c), .Y(pp1_3));

  // Skewing latches of x, stages 1 to 8
  gecas16__c2lat_1 x0_s1_lat (.D(x[0]),   .C(clk_c),  .CB(clk_cb), .Y(x0_s1_n));
  gecas16__c2lat_1 x0_s2_lat (.D(x0_s1_n), .C(clk_cb), .CB(clk_c),  .Y(x0_s2));
  gecas16__c2lat_1 x0_s3_lat (.D(x0_s2),   .C(clk_c),  .CB(clk_cb), .Y(x0_s3_n));
  gecas16__c2lat_1 x0_s4_lat (.D(x0_s3_n), .C(clk_cb), .CB(clk_c),  .Y(x0_s4));
  gecas16__c2lat_1 x0_s5_lat (.D(x0_s4),   .C(clk_c),  .CB(clk_cb), .Y(x0_s5_n));
  gecas16__c2lat_1 x0_s6_lat (.D(x0_s5_n), .C(clk_cb), .CB(clk_c),  .Y(x0_s6));
  gecas16__c2lat_1 x0_s7_lat (.D(x0_s6),   .C(clk_c),  .CB(clk_cb), .Y(x0_s7_n));
  gecas16__c2lat_2 x0_s8_lat (.D(x0_s7_n), .C(clk_cb), .CB(clk_c),  .Y(x_out[0]));

  gecas16__c2lat_1 x1_s1_lat (.D(x[1]),   .C(clk_c),  .CB(clk_cb), .Y(x1_s1_n));
  gecas16__c2lat_1 x1_s2_lat (.D(x1_s1_n), .C(clk_cb), .CB(clk_c),  .Y(x1_s2));
  gecas16__c2lat_1 x1_s3_lat (.D(x1_s2),   .C(clk_c),  .CB(clk_cb), .Y(x1_s3_n));
  gecas16__c2lat_1 x1_s4_lat (.D(x1_s3_n), .C(clk_cb), .CB(clk_c),  .Y(x1_s4));
  gecas16__c2lat_1 x1_s5_lat (.D(x1_s4),   .C(clk_c),  .CB(clk_cb), .Y(x1_s5_n));
  gecas16__c2lat_1 x1_s6_lat (.D(x1_s5_n), .C(clk_cb), .CB(clk_c),  .Y(x1_s6));
  gecas16__c2lat_1 x1_s7_lat (.D(x1_s6),   .C(clk_c),  .CB(clk_cb), .Y(x1_s7_n));
  gecas16__c2lat_2 x1_s8_lat (.D(x1_s7_n), .C(clk_cb), .CB(clk_c),  .Y(x_out[1]));

  gecas16__c2lat_1 x2_s1_lat (.D(x[2]),   .C(clk_c),  .CB(clk_cb), .Y(x2_s1_n));
  gecas16__c2lat_1 x2_s2_lat (.D(x2_s1_n), .C(clk_cb), .CB(clk_c),  .Y(x2_s2));
  gecas16__c2lat_1 x2_s3_lat (.D(x2_s2),   .C(clk_c),  .CB(clk_cb), .Y(x2_s3_n));
  gecas16__c2lat_1 x2_s4_lat (.D(x2_s3_n), .C(clk_cb), .CB(clk_c),  .Y(x2_s4));
  gecas16__c2lat_2 x2_s5_lat (.D(x2_s4),   .C(clk_c),  .CB(clk_cb), .Y(x2_s5_n));
  gecas16__c2lat_1 x2_s6_lat (.D(x2_s5_n), .C(clk_cb), .CB(clk_c),  .Y(x2_s6));
  gecas16__c2lat_1 x2_s7_lat (.D(x2_s6),   .C(clk_c),  .CB(clk_cb), .Y(x2_s7_n));
  gecas16__c2lat_2 x2_s8_lat (.D(x2_s7_n), .C(clk_cb), .CB(clk_c),  .Y(x_out[2]));

  gecas16__c2lat_1 x3_s1_lat (.D(x[3]),   .C(clk_c),  .CB(clk_cb), .Y(x3_s1_n));
  gecas16__c2lat_1 x3_s2_lat (.D(x3_s1_n), .C(clk_cb), .CB(clk_c),  .Y(x3_s2));
  gecas16__c2lat_1 x3_s3_lat (.D(x3_s2),   .C(clk_c),  .CB(clk_cb), .Y(x3_s3_n));
  gecas16__c2lat_1 x3_s4_lat (.D(x3_s3_n), .C(clk_cb), .CB(clk_c),  .Y(x3_s4));
  gecas16__c2lat_2 x3_s5_lat (.D(x3_s4),   .C(clk_c),  .CB(clk_cb), .Y(x3_s5_n));
  gecas16__c2lat_1 x3_s6_lat (.D(x3_s5_n), .C(clk_cb), .CB(clk_c),  .Y(x3_s6));
  gecas16__c2lat_1 x3_s7_lat (.D(x3_s6),   .C(clk_c),  .CB(clk_cb), .Y(x3_s7_n));
  gecas16__c2lat_2 x3_s8_lat (.D(x3_s7_n), .C(clk_cb), .CB(clk_c),  .Y(x_out[3]));

  // Skewing latches of y2, stages 1 to 8
  gecas16__c2lat_1 y2_s1_lat (.D(y2),      .C(clk_c),  .CB(clk_cb), .Y(y2_s1_n));
  gecas16__c2lat_1 y2_s2_lat (.D(y2_s1_n), .C(clk_cb), .CB(clk_c),  .Y(y2_s2));
  gecas16__c2lat_1 y2_s3_lat (.D(y2_s2),   .C(clk_c),  .CB(clk_cb), .Y(y2_s3_n));
  gecas16__c2lat_1 y2_s4_lat (.D(y2_s3_n), .C(clk_cb), .CB(clk_c),  .Y(y2_s4));
  gecas16__c2lat_2 y2_s5_lat (.D(y2_s4),   .C(clk_c),  .CB(clk_cb), .Y(y2_s5_n));
  gecas16__c2lat_1 y2_s6_lat (.D(y2_s5_n), .C(clk_cb), .CB(clk_c),  .Y(y2_s6));
  gecas16__c2lat_1 y2_s7_lat (.D(y2_s6),   .C(clk_c),  .CB(clk_cb), .Y(y2_s7_n));
  gecas16__c2lat_2 y2_s8_lat (.D(y2_s7_n), .C(clk_cb), .CB(clk_c),  .Y(y2_out));

  // Broadcast of the skewed y2 in both polarities
  gecas16__buf_8 y2_s5_bus_buf (.A(y2_s5_n), .X(y2_s5_n_bus));
  gecas16__inv_4 y2_s5_bus_inv (.A(y2_s5_n), .Y(y2_s5_bus));

  // Half-adders of bits 0 and 1, stages 3 and 4
  gecas16__c2nand2_1 ha0_s3_nand (.A(pp0_1), .B(pp1_0), .C(clk_c), .CB(clk_cb), .Y(ha0_n1));
  gecas16__c2nor2_1  ha0_s3_nor  (.A(pp0_1), .B(pp1_0), .C(clk_c), .CB(clk_cb), .Y(ha0_n2));
  gecas16__inv_1     ha0_s3_inv  (.A(ha0_n1), .Y(ha0_and));
  gecas16__c2nor2_2  ha0_s4_sum  (.A(ha0_n2), .B(ha0_and), .C(clk_cb), .CB(clk_c), .Y(p1));
  gecas16__c2lat_1   ha0_s4_carry (.D(ha0_n1), .C(clk_cb), .CB(clk_c), .Y(c1_0));

  gecas16__c2nand2_1 ha1_s3_nand (.A(pp0_2), .B(pp1_1), .C(clk_c), .CB(clk_cb), .Y(ha1_n1));
  gecas16__c2nor2_1  ha1_s3_nor  (.A(pp0_2), .B(pp1_1), .C(clk_c), .CB(clk_cb), .Y(ha1_n2));
  gecas16__inv_1     ha1_s3_inv  (.A(ha1_n1), .Y(ha1_and));
  gecas16__c2nor2_1  ha1_s4_sum  (.A(ha1_n2), .B(ha1_and), .C(clk_cb), .CB(clk_c), .Y(s1_1));
  gecas16__c2lat_1   ha1_s4_carry (.D(ha1_n1), .C(clk_cb), .CB(clk_c), .Y(c1_1));

  // Half-adders of bits 2 and 3, stages 3 and 4
  gecas16__inv_1     ha2_s3_inva (.A(pp0_3), .Y(ha2_a_n));
  gecas16__inv_1     ha2_s3_invb (.A(pp1_2), .Y(ha2_b_n));
  gecas16__c2xor2_1  ha2_s3_xor  (.A(pp0_3), .A_N(ha2_a_n), .B(pp1_2), .B_N(ha2_b_n),
                                  .C(clk_c), .CB(clk_cb), .X(), .X_N(ha2_xn));
  gecas16__c2nand2_1 ha2_s3_nand (.A(pp0_3), .B(pp1_2), .C(clk_c), .CB(clk_cb), .Y(ha2_n1));
  gecas16__c2lat_1   ha2_s4_sum  (.D(ha2_xn), .C(clk_cb), .CB(clk_c), .Y(s1_2));
  gecas16__c2lat_2   ha2_s4_carry (.D(ha2_n1), .C(clk_cb), .CB(clk_c), .Y(c1_2));

  gecas16__inv_1     ha3_s3_invb (.A(pp1_3), .Y(ha3_b_n));
  gecas16__c2xor2_2  ha3_s3_xor  (.A(tie_lo), .A_N(tie_hi), .B(pp1_3), .B_N(ha3_b_n),
                                  .C(clk_c), .CB(clk_cb), .X(), .X_N(ha3_xn));
  gecas16__c2nand2_1 ha3_s3_nand (.A(tie_lo), .B(pp1_3), .C(clk_c), .CB(clk_cb), .Y(ha3_n1));
  gecas16__c2lat_2   ha3_s4_sum  (.D(ha3_xn), .C(clk_cb), .CB(clk_c), .Y(s1_3));
  gecas16__c2lat_2   ha3_s4_carry (.D(ha3_n1), .C(clk_cb), .CB(clk_c), .Y(c1_3));

  // Full-adder halves of bits 0 and 1, stages 5 and 6
  gecas16__c2nand2_1 fa0_s5_nand (.A(s1_1), .B(c1_0), .C(clk_c), .CB(clk_cb), .Y(fa0_n1));
  gecas16__c2nor2_1  fa0_s5_nor  (.A(s1_1), .B(c1_0), .C(clk_c), .CB(clk_cb), .Y(fa0_n2));
  gecas16__inv_1     fa0_s5_inv  (.A(fa0_n1), .Y(fa0_and));
  gecas16__c2nor2_1  fa0_s6_half (.A(fa0_n2), .B(fa0_and), .C(clk_cb), .CB(clk_c), .Y(fa0_h));
  gecas16__c2lat_1   fa0_s6_gen  (.D(fa0_n1), .C(clk_cb), .CB(clk_c), .Y(fa0_g));

  gecas16__c2nand2_1 fa1_s5_nand (.A(s1_2), .B(c1_1), .C(clk_c), .CB(clk_cb), .Y(fa1_n1));
  gecas16__c2nor2_1  fa1_s5_nor  (.A(s1_2), .B(c1_1), .C(clk_c), .CB(clk_cb), .Y(fa1_n2));
  gecas16__inv_1     fa1_s5_inv  (.A(fa1_n1), .Y(fa1_and));
  gecas16__c2nor2_1  fa1_s6_half (.A(fa1_n2), .B(fa1_and), .C(clk_cb), .CB(clk_c), .Y(fa1_h));
  gecas16__c2lat_1   fa1_s6_gen  (.D(fa1_n1), .C(clk_cb), .CB(clk_c), .Y(fa1_g));

  // Full-adder halves of bits 2 and 3, stages 5 and 6
  gecas16__inv_1     fa2_s5_inva (.A(s1_3), .Y(fa2_a_n));
  gecas16__inv_1     fa2_s5_invb (.A(c1_2), .Y(fa2_b_n));
  gecas16__c2xor2_2  fa2_s5_xor  (.A(s1_3), .A_N(fa2_a_n), .B(c1_2), .B_N(fa2_b_n),
                                  .C(clk_c), .CB(clk_cb), .X(), .X_N(fa2_xn1));
  gecas16__c2nand2_1 fa2_s5_nand (.A(s1_3), .B(c1_2), .C(clk_c), .CB(clk_cb), .Y(fa2_n1));
  gecas16__c2lat_2   fa2_s6_half (.D(fa2_xn1), .C(clk_cb), .CB(clk_c), .Y(fa2_h));
  gecas16__c2lat_1   fa2_s6_gen  (.D(fa2_n1), .C(clk_cb), .CB(clk_c), .Y(fa2_g));

  gecas16__inv_1     fa3_s5_invb (.A(c1_3), .Y(fa3_b_n));
  gecas16__c2xor2_2  fa3_s5_xor  (.A(tie_lo), .A_N(tie_hi), .B(c1_3), .B_N(fa3_b_n),
                                  .C(clk_c), .CB(clk_cb), .X(), .X_N(fa3_xn1));
  gecas16__c2nand2_1 fa3_s5_nand (.A(tie_lo), .B(c1_3), .C(clk_c), .CB(clk_cb), .Y(fa3_n1));
  gecas16__c2lat_2   fa3_s6_half (.D(fa3_xn1), .C(clk_cb), .CB(clk_c), .Y(fa3_h));
  gecas16__c2lat_1   fa3_s6_gen  (.D(fa3_n1), .C(clk_cb), .CB(clk_c), .Y(fa3_g));

  // Partial products of y2, stage 6
  // The stage-5 skewing latches hold !x and !y2, so one NOR forms x & y2 and
  // the latches double as the first stage of the AND.
  gecas16__c2nor2_1  pp2_0_s6_nor (.A(x0_s5_n), .B(y2_s5_n_bus), .C(clk_cb), .CB(clk_c), .Y(pp2_0));
  gecas16__c2nor2_1  pp2_1_s6_nor (.A(x1_s5_n), .B(y2_s5_n_bus), .C(clk_cb), .CB(clk_c), .Y(pp2_1));
  gecas16__c2nor2_1  pp2_2_s6_nor (.A(x2_s5_n), .B(y2_s5_n_bus), .C(clk_cb), .CB(clk_c), .Y(pp2_2));
  gecas16__c2nor2_1  pp2_3_s6_nor (.A(x3_s5_n), .B(y2_s5_n_bus), .C(clk_cb), .CB(clk_c), .Y(pp2_3));

  // Complement partial products for the XOR bits, stage 6
  gecas16__inv_1     pp2_2_s5_inv  (.A(x2_s5_n), .Y(x2_s5));
  gecas16__inv_1     pp2_3_s5_inv  (.A(x3_s5_n), .Y(x3_s5));
  gecas16__c2nand2_1 pp2_2_s6_nand (.A(x2_s5), .B(y2_s5_bus), .C(clk_cb), .CB(clk_c), .Y(pp2_2_n));
  gecas16__c2nand2_1 pp2_3_s6_nand (.A(x3_s5), .B(y2_s5_bus), .C(clk_cb), .CB(clk_c), .Y(pp2_3_n));

  // Full-adder second halves of bits 0 and 1, stages 7 and 8
  gecas16__c2nand2_1 fa0_s7_nand (.A(fa0_h), .B(pp2_0), .C(clk_c), .CB(clk_cb), .Y(fa0_n3));
  gecas16__c2nor2_1  fa0_s7_nor  (.A(fa0_h), .B(pp2_0), .C(clk_c), .CB(clk_cb), .Y(fa0_n4));
  gecas16__inv_1     fa0_s7_inv  (.A(fa0_n3), .Y(fa0_hp));
  gecas16__c2lat_1   fa0_s7_gen  (.D(fa0_g), .C(clk_c), .CB(clk_cb), .Y(fa0_g_n));
  gecas16__c2nor2_2  fa0_s8_sum  (.A(fa0_n4), .B(fa0_hp), .C(clk_cb), .CB(clk_c), .Y(s2[0]));
  gecas16__c2nand2_2 fa0_s8_carry (.A(fa0_g_n), .B(fa0_n3), .C(clk_cb), .CB(clk_c), .Y(c2[0]));

  gecas16__c2nand2_1 fa1_s7_nand (.A(fa1_h), .B(pp2_1), .C(clk_c), .CB(clk_cb), .Y(fa1_n3));
  gecas16__c2nor2_1  fa1_s7_nor  (.A(fa1_h), .B(pp2_1), .C(clk_c), .CB(clk_cb), .Y(fa1_n4));
  gecas16__inv_1     fa1_s7_inv  (.A(fa1_n3), .Y(fa1_hp));
  gecas16__c2lat_1   fa1_s7_gen  (.D(fa1_g), .C(clk_c), .CB(clk_cb), .Y(fa1_g_n));
  gecas16__c2nor2_2  fa1_s8_sum  (.A(fa1_n4), .B(fa1_hp), .C(clk_cb), .CB(clk_c), .Y(s2[1]));
  gecas16__c2nand2_2 fa1_s8_carry (.A(fa1_g_n), .B(fa1_n3), .C(clk_cb), .CB(clk_c), .Y(c2[1]));

  // Full-adder second halves of bits 2 and 3, stages 7 and 8
  gecas16__inv_1     fa2_s7_inv  (.A(fa2_h), .Y(fa2_h_n));
  gecas16__c2xor2_2  fa2_s7_xor  (.A(fa2_h), .A_N(fa2_h_n), .B(pp2_2), .B_N(pp2_2_n),
                                  .C(clk_c), .CB(clk_cb), .X(), .X_N(fa2_xn2));
  gecas16__c2nand2_1 fa2_s7_nand (.A(fa2_h), .B(pp2_2), .C(clk_c), .CB(clk_cb), .Y(fa2_n3));
  gecas16__c2lat_1   fa2_s7_gen  (.D(fa2_g), .C(clk_c), .CB(clk_cb), .Y(fa2_g_n));
  gecas16__c2lat_2   fa2_s8_sum  (.D(fa2_xn2), .C(clk_cb), .CB(clk_c), .Y(s2[2]));
  gecas16__c2nand2_2 fa2_s8_carry (.A(fa2_g_n), .B(fa2_n3), .C(clk_cb), .CB(clk_c), .Y(c2[2]));

  gecas16__inv_1     fa3_s7_inv  (.A(fa3_h), .Y(fa3_h_n));
  gecas16__c2xor2_2  fa3_s7_xor  (.A(fa3_h), .A_N(fa3_h_n), .B(pp2_3), .B_N(pp2_3_n),
                                  .C(clk_c), .CB(clk_cb), .X(), .X_N(fa3_xn2));
  gecas16__c2nand2_1 fa3_s7_nand (.A(fa3_h), .B(pp2_3), .C(clk_c), .CB(clk_cb), .Y(fa3_n3));
  gecas16__c2lat_1   fa3_s7_gen  (.D(fa3_g), .C(clk_c), .CB(clk_cb), .Y(fa3_g_n));
  gecas16__c2lat_2   fa3_s8_sum  (.D(fa3_xn2), .C(clk_cb), .CB(clk_c), .Y(s2[3]));
  gecas16__c2nand2_2 fa3_s8_carry (.A(fa3_g_n), .B(fa3_n3), .C(clk_cb), .CB(clk_c), .Y(c2[3]));

endmodule
