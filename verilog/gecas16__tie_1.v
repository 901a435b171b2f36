// gecas16__tie_1, written by gecas verilog
`timescale 1ns / 1ps
`celldefine
module gecas16__tie_1 (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR,
`endif
    HI, LO
);
  output HI;
  output LO;
`ifdef USE_POWER_PINS
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;
`endif
  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
`endcelldefine
