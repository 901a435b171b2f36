// gecas16__c2lat_2, written by gecas verilog
`timescale 1ns / 1ps
`celldefine
module gecas16__c2lat_2 (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR,
`endif
    D, C, CB, Y
);
  input D;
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
  always @(D or C)
    if (!C) Y = !D;
endmodule
`endcelldefine
