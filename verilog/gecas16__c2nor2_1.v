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
endmodule
`endcelldefine
