// gecas16__tap_1, written by gecas verilog
`timescale 1ns / 1ps
`celldefine
module gecas16__tap_1 (
`ifdef USE_POWER_PINS
    VGND, VPWR
`endif
    
);
`ifdef USE_POWER_PINS
  inout VGND;
  inout VPWR;
`endif
endmodule
`endcelldefine
