// Stand-in row of every drawn clocked cell

module row4 (CK, CK_N, x, x_n, y0, y1, y1_n, y2, z, z_n, c, d);
  input CK, CK_N;
  input [3:0] x, x_n;
  input y0, y1, y1_n, y2;
  output [3:0] z, z_n, c, d;

  wire [3:0] ppn, t, tn, xa, nr;
  wire [3:0] pp, s, sn, g, xb;
  wire [3:0] k, sa, sna, m;

  // Stage 1, open while CK is low
  gecas16__c2nand2_1 u1_pp_0 (.A(x[0]), .B(y0), .C(CK), .CB(CK_N), .Y(ppn[0]));
  gecas16__c2nand2_1 u1_pp_1 (.A(x[1]), .B(y0), .C(CK), .CB(CK_N), .Y(ppn[1]));
  gecas16__c2nand2_1 u1_pp_2 (.A(x[2]), .B(y0), .C(CK), .CB(CK_N), .Y(ppn[2]));
  gecas16__c2nand2_1 u1_pp_3 (.A(x[3]), .B(y0), .C(CK), .CB(CK_N), .Y(ppn[3]));
  gecas16__c2xor2_1 u1_t_0 (.A(x[0]), .A_N(x_n[0]), .B(y1), .B_N(y1_n), .C(CK), .CB(CK_N), .X(t[0]), .X_N(tn[0]));
  gecas16__c2xor2_1 u1_t_1 (.A(x[1]), .A_N(x_n[1]), .B(y1), .B_N(y1_n), .C(CK), .CB(CK_N), .X(t[1]), .X_N(tn[1]));
  gecas16__c2xor2_1 u1_t_2 (.A(x[2]), .A_N(x_n[2]), .B(y1), .B_N(y1_n), .C(CK), .CB(CK_N), .X(t[2]), .X_N(tn[2]));
  gecas16__c2xor2_1 u1_t_3 (.A(x[3]), .A_N(x_n[3]), .B(y1), .B_N(y1_n), .C(CK), .CB(CK_N), .X(t[3]), .X_N(tn[3]));
  gecas16__c2lat_1 u1_x_0 (.D(x[0]), .C(CK), .CB(CK_N), .Y(xa[0]));
  gecas16__c2lat_1 u1_x_1 (.D(x[1]), .C(CK), .CB(CK_N), .Y(xa[1]));
  gecas16__c2lat_1 u1_x_2 (.D(x[2]), .C(CK), .CB(CK_N), .Y(xa[2]));
  gecas16__c2lat_1 u1_x_3 (.D(x[3]), .C(CK), .CB(CK_N), .Y(xa[3]));
  gecas16__c2nor2_1 u1_nr_0 (.A(x_n[0]), .B(y2), .C(CK), .CB(CK_N), .Y(nr[0]));
  gecas16__c2nor2_1 u1_nr_1 (.A(x_n[1]), .B(y2), .C(CK), .CB(CK_N), .Y(nr[1]));
  gecas16__c2nor2_1 u1_nr_2 (.A(x_n[2]), .B(y2), .C(CK), .CB(CK_N), .Y(nr[2]));
  gecas16__c2nor2_1 u1_nr_3 (.A(x_n[3]), .B(y2), .C(CK), .CB(CK_N), .Y(nr[3]));

  // Stage 2, open while CK_N is low
  gecas16__c2lat_2 u2_pp_0 (.D(ppn[0]), .C(CK_N), .CB(CK), .Y(pp[0]));
  gecas16__c2lat_2 u2_pp_1 (.D(ppn[1]), .C(CK_N), .CB(CK), .Y(pp[1]));
  gecas16__c2lat_2 u2_pp_2 (.D(ppn[2]), .C(CK_N), .CB(CK), .Y(pp[2]));
  gecas16__c2lat_2 u2_pp_3 (.D(ppn[3]), .C(CK_N), .CB(CK), .Y(pp[3]));
  gecas16__c2xor2_2 u2_s_0 (.A(t[0]), .A_N(tn[0]), .B(t[3]), .B_N(tn[3]), .C(CK_N), .CB(CK), .X(s[0]), .X_N(sn[0]));
  gecas16__c2xor2_2 u2_s_1 (.A(t[1]), .A_N(tn[1]), .B(t[0]), .B_N(tn[0]), .C(CK_N), .CB(CK), .X(s[1]), .X_N(sn[1]));
  gecas16__c2xor2_2 u2_s_2 (.A(t[2]), .A_N(tn[2]), .B(t[1]), .B_N(tn[1]), .C(CK_N), .CB(CK), .X(s[2]), .X_N(sn[2]));
  gecas16__c2xor2_2 u2_s_3 (.A(t[3]), .A_N(tn[3]), .B(t[2]), .B_N(tn[2]), .C(CK_N), .CB(CK), .X(s[3]), .X_N(sn[3]));
  gecas16__c2nand2_2 u2_g_0 (.A(ppn[0]), .B(nr[0]), .C(CK_N), .CB(CK), .Y(g[0]));
  gecas16__c2nand2_2 u2_g_1 (.A(ppn[1]), .B(nr[1]), .C(CK_N), .CB(CK), .Y(g[1]));
  gecas16__c2nand2_2 u2_g_2 (.A(ppn[2]), .B(nr[2]), .C(CK_N), .CB(CK), .Y(g[2]));
  gecas16__c2nand2_2 u2_g_3 (.A(ppn[3]), .B(nr[3]), .C(CK_N), .CB(CK), .Y(g[3]));
  gecas16__c2lat_1 u2_x_0 (.D(xa[0]), .C(CK_N), .CB(CK), .Y(xb[0]));
  gecas16__c2lat_1 u2_x_1 (.D(xa[1]), .C(CK_N), .CB(CK), .Y(xb[1]));
  gecas16__c2lat_1 u2_x_2 (.D(xa[2]), .C(CK_N), .CB(CK), .Y(xb[2]));
  gecas16__c2lat_1 u2_x_3 (.D(xa[3]), .C(CK_N), .CB(CK), .Y(xb[3]));

  // Stage 3, open while CK is low
  gecas16__c2nor2_2 u3_k_0 (.A(pp[0]), .B(g[0]), .C(CK), .CB(CK_N), .Y(k[0]));
  gecas16__c2nor2_2 u3_k_1 (.A(pp[1]), .B(g[1]), .C(CK), .CB(CK_N), .Y(k[1]));
  gecas16__c2nor2_2 u3_k_2 (.A(pp[2]), .B(g[2]), .C(CK), .CB(CK_N), .Y(k[2]));
  gecas16__c2nor2_2 u3_k_3 (.A(pp[3]), .B(g[3]), .C(CK), .CB(CK_N), .Y(k[3]));
  gecas16__c2lat_2 u3_s_0 (.D(sn[0]), .C(CK), .CB(CK_N), .Y(sa[0]));
  gecas16__c2lat_2 u3_s_1 (.D(sn[1]), .C(CK), .CB(CK_N), .Y(sa[1]));
  gecas16__c2lat_2 u3_s_2 (.D(sn[2]), .C(CK), .CB(CK_N), .Y(sa[2]));
  gecas16__c2lat_2 u3_s_3 (.D(sn[3]), .C(CK), .CB(CK_N), .Y(sa[3]));
  gecas16__c2lat_1 u3_sn_0 (.D(s[0]), .C(CK), .CB(CK_N), .Y(sna[0]));
  gecas16__c2lat_1 u3_sn_1 (.D(s[1]), .C(CK), .CB(CK_N), .Y(sna[1]));
  gecas16__c2lat_1 u3_sn_2 (.D(s[2]), .C(CK), .CB(CK_N), .Y(sna[2]));
  gecas16__c2lat_1 u3_sn_3 (.D(s[3]), .C(CK), .CB(CK_N), .Y(sna[3]));
  gecas16__c2nand2_1 u3_m_0 (.A(xb[0]), .B(pp[0]), .C(CK), .CB(CK_N), .Y(m[0]));
  gecas16__c2nand2_1 u3_m_1 (.A(xb[1]), .B(pp[1]), .C(CK), .CB(CK_N), .Y(m[1]));
  gecas16__c2nand2_1 u3_m_2 (.A(xb[2]), .B(pp[2]), .C(CK), .CB(CK_N), .Y(m[2]));
  gecas16__c2nand2_1 u3_m_3 (.A(xb[3]), .B(pp[3]), .C(CK), .CB(CK_N), .Y(m[3]));

  // Stage 4, open while CK_N is low
  gecas16__c2xor2_1 u4_z_0 (.A(sa[0]), .A_N(sna[0]), .B(sa[1]), .B_N(sna[1]), .C(CK_N), .CB(CK), .X(z[0]), .X_N(z_n[0]));
  gecas16__c2xor2_1 u4_z_1 (.A(sa[1]), .A_N(sna[1]), .B(sa[2]), .B_N(sna[2]), .C(CK_N), .CB(CK), .X(z[1]), .X_N(z_n[1]));
  gecas16__c2xor2_1 u4_z_2 (.A(sa[2]), .A_N(sna[2]), .B(sa[3]), .B_N(sna[3]), .C(CK_N), .CB(CK), .X(z[2]), .X_N(z_n[2]));
  gecas16__c2xor2_1 u4_z_3 (.A(sa[3]), .A_N(sna[3]), .B(sa[0]), .B_N(sna[0]), .C(CK_N), .CB(CK), .X(z[3]), .X_N(z_n[3]));
  gecas16__c2nor2_1 u4_c_0 (.A(k[0]), .B(m[0]), .C(CK_N), .CB(CK), .Y(c[0]));
  gecas16__c2nor2_1 u4_c_1 (.A(k[1]), .B(m[1]), .C(CK_N), .CB(CK), .Y(c[1]));
  gecas16__c2nor2_1 u4_c_2 (.A(k[2]), .B(m[2]), .C(CK_N), .CB(CK), .Y(c[2]));
  gecas16__c2nor2_1 u4_c_3 (.A(k[3]), .B(m[3]), .C(CK_N), .CB(CK), .Y(c[3]));
  gecas16__c2lat_2 u4_d_0 (.D(m[0]), .C(CK_N), .CB(CK), .Y(d[0]));
  gecas16__c2lat_2 u4_d_1 (.D(m[1]), .C(CK_N), .CB(CK), .Y(d[1]));
  gecas16__c2lat_2 u4_d_2 (.D(m[2]), .C(CK_N), .CB(CK), .Y(d[2]));
  gecas16__c2lat_2 u4_d_3 (.D(m[3]), .C(CK_N), .CB(CK), .Y(d[3]));
endmodule
