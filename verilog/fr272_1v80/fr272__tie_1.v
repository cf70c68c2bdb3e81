// Written by char/verilog.tcl from build/fr272/verilog/fr272__tie_1.v, build/lib/fr272__tt_025C_1v80.lib and build/lib/fr272__ss_100C_1v60.lib.
`timescale 1ns / 1ps
`celldefine
module fr272__tie_1 (
    output HI,
    output LO
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
`endcelldefine
