// Eight two-phase chains for tests/xor_latch_pins.py. In each, a latch open
// while CK is low drives gecas16__inv_1, which enters one data pin of an
// XOR open while CK is high; the XOR's X and X_N feed two latches of the
// first one's phase. The XOR's other data pins come from the ports.

module xor_latch_pins (
    CK, CK_N, d, a, a_n, b, b_n,
    y_1_a, yn_1_a, y_1_a_n, yn_1_a_n, y_1_b, yn_1_b, y_1_b_n, yn_1_b_n,
    y_2_a, yn_2_a, y_2_a_n, yn_2_a_n, y_2_b, yn_2_b, y_2_b_n, yn_2_b_n
);
  input CK, CK_N, d, a, a_n, b, b_n;

  // gecas16__c2xor2_1 entered at A
  output y_1_a, yn_1_a;
  wire held_1_a, moved_1_a, x_1_a, xn_1_a;
  gecas16__c2lat_1   first_1_a (.D(d), .C(CK), .CB(CK_N), .Y(held_1_a));
  gecas16__inv_1     inv_1_a (.A(held_1_a), .Y(moved_1_a));
  gecas16__c2xor2_1  xor_1_a (.A(moved_1_a), .A_N(a_n), .B(b), .B_N(b_n), .C(CK_N), .CB(CK), .X(x_1_a), .X_N(xn_1_a));
  gecas16__c2lat_1   last_1_a (.D(x_1_a), .C(CK), .CB(CK_N), .Y(y_1_a));
  gecas16__c2lat_1   lastn_1_a (.D(xn_1_a), .C(CK), .CB(CK_N), .Y(yn_1_a));

  // gecas16__c2xor2_1 entered at A_N
  output y_1_a_n, yn_1_a_n;
  wire held_1_a_n, moved_1_a_n, x_1_a_n, xn_1_a_n;
  gecas16__c2lat_1   first_1_a_n (.D(d), .C(CK), .CB(CK_N), .Y(held_1_a_n));
  gecas16__inv_1     inv_1_a_n (.A(held_1_a_n), .Y(moved_1_a_n));
  gecas16__c2xor2_1  xor_1_a_n (.A(a), .A_N(moved_1_a_n), .B(b), .B_N(b_n), .C(CK_N), .CB(CK), .X(x_1_a_n), .X_N(xn_1_a_n));
  gecas16__c2lat_1   last_1_a_n (.D(x_1_a_n), .C(CK), .CB(CK_N), .Y(y_1_a_n));
  gecas16__c2lat_1   lastn_1_a_n (.D(xn_1_a_n), .C(CK), .CB(CK_N), .Y(yn_1_a_n));

  // gecas16__c2xor2_1 entered at B
  output y_1_b, yn_1_b;
  wire held_1_b, moved_1_b, x_1_b, xn_1_b;
  gecas16__c2lat_1   first_1_b (.D(d), .C(CK), .CB(CK_N), .Y(held_1_b));
  gecas16__inv_1     inv_1_b (.A(held_1_b), .Y(moved_1_b));
  gecas16__c2xor2_1  xor_1_b (.A(a), .A_N(a_n), .B(moved_1_b), .B_N(b_n), .C(CK_N), .CB(CK), .X(x_1_b), .X_N(xn_1_b));
  gecas16__c2lat_1   last_1_b (.D(x_1_b), .C(CK), .CB(CK_N), .Y(y_1_b));
  gecas16__c2lat_1   lastn_1_b (.D(xn_1_b), .C(CK), .CB(CK_N), .Y(yn_1_b));

  // gecas16__c2xor2_1 entered at B_N
  output y_1_b_n, yn_1_b_n;
  wire held_1_b_n, moved_1_b_n, x_1_b_n, xn_1_b_n;
  gecas16__c2lat_1   first_1_b_n (.D(d), .C(CK), .CB(CK_N), .Y(held_1_b_n));
  gecas16__inv_1     inv_1_b_n (.A(held_1_b_n), .Y(moved_1_b_n));
  gecas16__c2xor2_1  xor_1_b_n (.A(a), .A_N(a_n), .B(b), .B_N(moved_1_b_n), .C(CK_N), .CB(CK), .X(x_1_b_n), .X_N(xn_1_b_n));
  gecas16__c2lat_1   last_1_b_n (.D(x_1_b_n), .C(CK), .CB(CK_N), .Y(y_1_b_n));
  gecas16__c2lat_1   lastn_1_b_n (.D(xn_1_b_n), .C(CK), .CB(CK_N), .Y(yn_1_b_n));

  // gecas16__c2xor2_2 entered at A
  output y_2_a, yn_2_a;
  wire held_2_a, moved_2_a, x_2_a, xn_2_a;
  gecas16__c2lat_1   first_2_a (.D(d), .C(CK), .CB(CK_N), .Y(held_2_a));
  gecas16__inv_1     inv_2_a (.A(held_2_a), .Y(moved_2_a));
  gecas16__c2xor2_2  xor_2_a (.A(moved_2_a), .A_N(a_n), .B(b), .B_N(b_n), .C(CK_N), .CB(CK), .X(x_2_a), .X_N(xn_2_a));
  gecas16__c2lat_1   last_2_a (.D(x_2_a), .C(CK), .CB(CK_N), .Y(y_2_a));
  gecas16__c2lat_1   lastn_2_a (.D(xn_2_a), .C(CK), .CB(CK_N), .Y(yn_2_a));

  // gecas16__c2xor2_2 entered at A_N
  output y_2_a_n, yn_2_a_n;
  wire held_2_a_n, moved_2_a_n, x_2_a_n, xn_2_a_n;
  gecas16__c2lat_1   first_2_a_n (.D(d), .C(CK), .CB(CK_N), .Y(held_2_a_n));
  gecas16__inv_1     inv_2_a_n (.A(held_2_a_n), .Y(moved_2_a_n));
  gecas16__c2xor2_2  xor_2_a_n (.A(a), .A_N(moved_2_a_n), .B(b), .B_N(b_n), .C(CK_N), .CB(CK), .X(x_2_a_n), .X_N(xn_2_a_n));
  gecas16__c2lat_1   last_2_a_n (.D(x_2_a_n), .C(CK), .CB(CK_N), .Y(y_2_a_n));
  gecas16__c2lat_1   lastn_2_a_n (.D(xn_2_a_n), .C(CK), .CB(CK_N), .Y(yn_2_a_n));

  // gecas16__c2xor2_2 entered at B
  output y_2_b, yn_2_b;
  wire held_2_b, moved_2_b, x_2_b, xn_2_b;
  gecas16__c2lat_1   first_2_b (.D(d), .C(CK), .CB(CK_N), .Y(held_2_b));
  gecas16__inv_1     inv_2_b (.A(held_2_b), .Y(moved_2_b));
  gecas16__c2xor2_2  xor_2_b (.A(a), .A_N(a_n), .B(moved_2_b), .B_N(b_n), .C(CK_N), .CB(CK), .X(x_2_b), .X_N(xn_2_b));
  gecas16__c2lat_1   last_2_b (.D(x_2_b), .C(CK), .CB(CK_N), .Y(y_2_b));
  gecas16__c2lat_1   lastn_2_b (.D(xn_2_b), .C(CK), .CB(CK_N), .Y(yn_2_b));

  // gecas16__c2xor2_2 entered at B_N
  output y_2_b_n, yn_2_b_n;
  wire held_2_b_n, moved_2_b_n, x_2_b_n, xn_2_b_n;
  gecas16__c2lat_1   first_2_b_n (.D(d), .C(CK), .CB(CK_N), .Y(held_2_b_n));
  gecas16__inv_1     inv_2_b_n (.A(held_2_b_n), .Y(moved_2_b_n));
  gecas16__c2xor2_2  xor_2_b_n (.A(a), .A_N(a_n), .B(b), .B_N(moved_2_b_n), .C(CK_N), .CB(CK), .X(x_2_b_n), .X_N(xn_2_b_n));
  gecas16__c2lat_1   last_2_b_n (.D(x_2_b_n), .C(CK), .CB(CK_N), .Y(y_2_b_n));
  gecas16__c2lat_1   lastn_2_b_n (.D(xn_2_b_n), .C(CK), .CB(CK_N), .Y(yn_2_b_n));
endmodule
