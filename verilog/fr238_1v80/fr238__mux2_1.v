// Written by char/verilog.tcl from build/fr238/verilog/fr238__mux2_1.v, build/lib/fr238__tt_025C_1v80.lib and build/lib/fr238__ss_100C_1v60.lib.
`timescale 1ns / 1ps
`celldefine
module fr238__mux2_1 (
    output X,
    input  A0,
    input  A1,
    input  S
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);
    assign X = S ? A1 : A0;
    specify
        (A0 => X) = (0.186718:0.186718:0.328071, 0.263525:0.263525:0.397942);
        (A1 => X) = (0.188845:0.188845:0.331623, 0.269041:0.269041:0.405777);
        (S => X) = (0.248472:0.248472:0.379451, 0.24136:0.24136:0.4131);
    endspecify
endmodule
`endcelldefine
