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
        (A => Y) = (0.0656106:0.0656106:0.0898736, 0.0502962:0.0502962:0.0812148);
    endspecify
endmodule
`endcelldefine
