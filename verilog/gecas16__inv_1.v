// gecas16__inv_1, written by gecas verilog
`timescale 1ns / 1ps
`celldefine
module gecas16__inv_1 (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR,
`endif
    A, Y
);
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;
`endif
  assign Y = !A;

  // Delays from gecas16__tt_027C_1v80 at 0.15 ns transition and 0.005 pF
  specify
    (A => Y) = (0.1014, 0.0745);
  endspecify
endmodule
`endcelldefine
