// gecas16__c2nand2_1, written by gecas verilog
`timescale 1ns / 1ps
`celldefine
module gecas16__c2nand2_1 (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR,
`endif
    A, B, C, CB, Y
);
  input A;
  input B;
  input C;
  input CB;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;
`endif
  reg Y;

  // Open while C is low
  always @(A or B or C)
    if (!C) Y = !(A & B);

  // Delays from gecas16__tt_027C_1v80 at 0.15 ns transition and 0.005 pF
  specify
    (A => Y) = (0.2873, 0.1515);
    (B => Y) = (0.3087, 0.1478);
    (C => Y) = (0.2647, 0.1380);
    (CB => Y) = (0.2647, 0.1380);
    $setuphold(posedge C, A, 0.8859, -0.0793);
    $setuphold(negedge CB, A, 0.8859, -0.0793);
    $setuphold(posedge C, B, 0.9126, -0.0899);
    $setuphold(negedge CB, B, 0.9126, -0.0899);
  endspecify
endmodule
`endcelldefine
