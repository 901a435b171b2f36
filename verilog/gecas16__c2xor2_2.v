// gecas16__c2xor2_2, written by gecas verilog
`timescale 1ns / 1ps
`celldefine
module gecas16__c2xor2_2 (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR,
`endif
    A, A_N, B, B_N, C, CB, X, X_N
);
  input A;
  input A_N;
  input B;
  input B_N;
  input C;
  input CB;
  output X;
  output X_N;
`ifdef USE_POWER_PINS
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;
`endif
  reg X, X_N;

  // Open while C is low
  always @(A or B or C)
    if (!C) begin
      X = A ^ B;
      X_N = !(A ^ B);
    end

  // Delays from gecas16__tt_027C_1v80 at 0.15 ns transition and 0.01 pF
  specify
    (A => X) = (0.8261, 0.1915);
    (A_N => X) = (0.8261, 0.1915);
    (B => X) = (0.9252, 0.1906);
    (B_N => X) = (0.9252, 0.1906);
    (C => X) = (0.8185, 0.1662);
    (CB => X) = (0.8185, 0.1662);
    (A => X_N) = (0.8315, 0.1951);
    (A_N => X_N) = (0.8315, 0.1951);
    (B => X_N) = (0.9265, 0.1942);
    (B_N => X_N) = (0.9265, 0.1942);
    (C => X_N) = (0.8233, 0.1678);
    (CB => X_N) = (0.8233, 0.1678);
    $setuphold(posedge C, A, 1.7089, -0.1070);
    $setuphold(negedge CB, A, 1.7089, -0.1070);
    $setuphold(posedge C, A_N, 1.7089, -0.1070);
    $setuphold(negedge CB, A_N, 1.7089, -0.1070);
    $setuphold(posedge C, B, 1.7937, -0.1068);
    $setuphold(negedge CB, B, 1.7937, -0.1068);
    $setuphold(posedge C, B_N, 1.7937, -0.1068);
    $setuphold(negedge CB, B_N, 1.7937, -0.1068);
  endspecify
endmodule
`endcelldefine
