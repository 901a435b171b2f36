// gecas16__buf_8, written by gecas verilog
`timescale 1ns / 1ps
`celldefine
module gecas16__buf_8 (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR,
`endif
    A, X
);
  input A;
  output X;
`ifdef USE_POWER_PINS
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;
`endif
  assign X = A;

  // Delays from gecas16__tt_027C_1v80 at 0.15 ns transition and 0.04 pF
  specify
    (A => X) = (0.1423, 0.1719);
  endspecify
endmodule
`endcelldefine
