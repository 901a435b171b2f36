// gecas16__c2xor2_1, written by gecas verilog
`timescale 1ns / 1ps
`celldefine
module gecas16__c2xor2_1 (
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

  // Delays from gecas16__tt_027C_1v80 at 0.15 ns transition and 0.005 pF
  specify
    (A => X) = (0.8012, 0.1940);
    (A_N => X) = (0.8012, 0.1940);
    (B => X) = (0.8846, 0.1929);
    (B_N => X) = (0.8846, 0.1929);
    (C => X) = (0.8054, 0.1751);
    (CB => X) = (0.8054, 0.1751);
    (A => X_N) = (0.8003, 0.1970);
    (A_N => X_N) = (0.8003, 0.1970);
    (B => X_N) = (0.8820, 0.1961);
    (B_N => X_N) = (0.8820, 0.1961);
    (C => X_N) = (0.8025, 0.1785);
    (CB => X_N) = (0.8025, 0.1785);
    $setuphold(posedge C, A, 1.6881, -0.1009);
    $setuphold(negedge CB, A, 1.6881, -0.1009);
    $setuphold(posedge C, A_N, 1.6881, -0.1009);
    $setuphold(negedge CB, A_N, 1.6881, -0.1009);
    $setuphold(posedge C, B, 1.7651, -0.1032);
    $setuphold(negedge CB, B, 1.7651, -0.1032);
    $setuphold(posedge C, B_N, 1.7651, -0.1032);
    $setuphold(negedge CB, B_N, 1.7651, -0.1032);
  endspecify
endmodule
`endcelldefine
