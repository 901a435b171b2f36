// gecas16__c2nand2_2, written by gecas verilog
`timescale 1ns / 1ps
`celldefine
module gecas16__c2nand2_2 (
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

  // Delays from gecas16__tt_027C_1v80 at 0.15 ns transition and 0.01 pF
  specify
    (A => Y) = (0.2888, 0.1456);
    (B => Y) = (0.2882, 0.1452);
    (C => Y) = (0.2426, 0.1350);
    (CB => Y) = (0.2426, 0.1350);
    $setuphold(posedge C, A, 0.8763, -0.0796);
    $setuphold(negedge CB, A, 0.8763, -0.0796);
    $setuphold(posedge C, B, 0.8756, -0.0788);
    $setuphold(negedge CB, B, 0.8756, -0.0788);
  endspecify
endmodule
`endcelldefine
