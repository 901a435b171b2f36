// gecas16__c2lat_1, written by gecas verilog
`timescale 1ns / 1ps
`celldefine
module gecas16__c2lat_1 (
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

  // Delays from gecas16__tt_027C_1v80 at 0.15 ns transition and 0.005 pF
  specify
    (D => Y) = (0.2747, 0.1165);
    (C => Y) = (0.2509, 0.1145);
    (CB => Y) = (0.2509, 0.1145);
    $setuphold(posedge C, D, 0.8706, -0.0630);
    $setuphold(negedge CB, D, 0.8706, -0.0630);
  endspecify
endmodule
`endcelldefine
