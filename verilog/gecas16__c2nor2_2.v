// gecas16__c2nor2_2, written by gecas verilog
`timescale 1ns / 1ps
`celldefine
module gecas16__c2nor2_2 (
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

  // Delays from gecas16__tt_027C_1v80 at 0.15 ns transition and 0.01 pF
  specify
    (A => Y) = (0.5332, 0.1196);
    (B => Y) = (0.5316, 0.1192);
    (C => Y) = (0.4549, 0.1101);
    (CB => Y) = (0.4549, 0.1101);
    $setuphold(posedge C, A, 1.6168, -0.0713);
    $setuphold(negedge CB, A, 1.6168, -0.0713);
    $setuphold(posedge C, B, 1.6151, -0.0707);
    $setuphold(negedge CB, B, 1.6151, -0.0707);
  endspecify
endmodule
`endcelldefine
