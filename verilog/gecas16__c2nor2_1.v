// gecas16__c2nor2_1, written by gecas verilog
`timescale 1ns / 1ps
`celldefine
module gecas16__c2nor2_1 (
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
    if (!C) Y = !(A | B);

  // Delays from gecas16__tt_027C_1v80 at 0.15 ns transition and 0.005 pF
  specify
    (A => Y) = (0.5438, 0.1210);
    (B => Y) = (0.5574, 0.1235);
    (C => Y) = (0.4670, 0.1150);
    (CB => Y) = (0.4670, 0.1150);
    $setuphold(posedge C, A, 1.6458, -0.0783);
    $setuphold(negedge CB, A, 1.6458, -0.0783);
    $setuphold(posedge C, B, 1.6591, -0.0726);
    $setuphold(negedge CB, B, 1.6591, -0.0726);
  endspecify
endmodule
`endcelldefine
