// Written by char/verilog.tcl from build/fr238/verilog/fr238__fill_1.v, build/lib/fr238__tt_025C_0v40.lib and build/lib/fr238__ss_n40C_0v40.lib.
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
