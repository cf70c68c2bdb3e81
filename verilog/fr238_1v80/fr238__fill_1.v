// Written by char/verilog.tcl from build/fr238/verilog/fr238__fill_1.v, build/lib/fr238__tt_025C_1v80.lib and build/lib/fr238__ss_100C_1v60.lib.
`timescale 1ns / 1ps
`celldefine
module fr238__fill_1 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB
`endif
);
endmodule
`endcelldefine
