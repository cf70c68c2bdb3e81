// Written by char/verilog.tcl from build/fr238/verilog/fr238__inv_1.v, build/lib/fr238__tt_025C_0v40.lib and build/lib/fr238__ss_n40C_0v40.lib.
`timescale 1ns / 1ps
`celldefine
module fr238__inv_1 (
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
        (A => Y) = (1043.93:1043.93:601494, 4988.09:4988.09:1.71542e+06);
    endspecify
endmodule
`endcelldefine
