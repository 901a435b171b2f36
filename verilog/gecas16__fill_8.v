// gecas16__fill_8, written by gecas verilog
`timescale 1ns / 1ps
`celldefine
module gecas16__fill_8 (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
    
);
`ifdef USE_POWER_PINS
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;
`endif
endmodule
`endcelldefine
