// Written by char/verilog.tcl from build/fr272/verilog/fr272__inv_1.v, build/lib/fr272__tt_025C_0v40.lib and build/lib/fr272__ss_n40C_0v40.lib.
`timescale 1ns / 1ps
`celldefine
module fr272__inv_1 (
    output Y,
    input  A
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);
    assign Y = ~A;
    specify
        (A => Y) = (1046.35:1046.35:603147, 5000.01:5000.01:1.71984e+06);
    endspecify
endmodule
`endcelldefine
