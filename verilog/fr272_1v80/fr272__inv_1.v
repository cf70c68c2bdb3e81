// Written by char/verilog.tcl from build/fr272/verilog/fr272__inv_1.v, build/lib/fr272__tt_025C_1v80.lib and build/lib/fr272__ss_100C_1v60.lib.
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
        (A => Y) = (0.0656862:0.0656862:0.0899843, 0.0503537:0.0503537:0.0813189);
    endspecify
endmodule
`endcelldefine
