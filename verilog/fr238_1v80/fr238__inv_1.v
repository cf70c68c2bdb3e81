// Written by char/verilog.tcl from build/fr238/verilog/fr238__inv_1.v, build/lib/fr238__tt_025C_1v80.lib and build/lib/fr238__ss_100C_1v60.lib.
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
        (A => Y) = (0.0654936:0.0654936:0.0897118, 0.050208:0.050208:0.0810673);
    endspecify
endmodule
`endcelldefine
