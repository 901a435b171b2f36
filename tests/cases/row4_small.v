// Small row4 netlist for the stage check's self-test

module row4 (CK, CK_N, a, b, q, r);
  input CK, CK_N;
  input [1:0] a;
  input b;
  output q;
  output r;
  wire clk_c, clk_cb;
  wire hi, lo;
  wire n1, a0_n, b_n, xn, m;

  gecas16__clkinv_16 clk_c_drv  (.A(CK_N), .Y(clk_c));
  gecas16__clkinv_16 clk_cb_drv (.A(CK), .Y(clk_cb));
  gecas16__tie_1 tie (.HI(hi), .LO(lo));

  gecas16__c2nand2_1 s1_nand (.A(a[0]), .B(b), .C(clk_c), .CB(clk_cb), .Y(n1));
  gecas16__inv_1 s1_inva (.A(a[0]), .Y(a0_n));
  gecas16__inv_1 s1_invb (.A(b), .Y(b_n));
  gecas16__c2xor2_1 s1_xor (.A(a[0]), .A_N(a0_n), .B(b), .B_N(b_n),
                            .C(clk_c), .CB(clk_cb), .X(), .X_N(xn));
  gecas16__c2nor2_1 s2_nor (.A(n1), .B(xn), .C(clk_cb), .CB(clk_c), .Y(q));

  gecas16__c2lat_1 s1_lat (.D(a[1]), .C(clk_c), .CB(clk_cb), .Y(m));
  gecas16__c2nand2_2 s2_nand (.A(m), .B(hi), .C(clk_cb), .CB(clk_c), .Y(r));
endmodule
