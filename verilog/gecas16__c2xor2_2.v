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
endmodule
`endcelldefine
