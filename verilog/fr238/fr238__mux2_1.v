// Written by char/verilog.tcl from build/fr238/verilog/fr238__mux2_1.v, build/lib/fr238__tt_025C_0v40.lib and build/lib/fr238__ss_n40C_0v40.lib.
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
        (A0 => X) = (16675.9:16675.9:6.86523e+06, 4656.89:4656.89:2.71956e+06);
        (A1 => X) = (16851.4:16851.4:6.89939e+06, 4641.69:4641.69:2.71495e+06);
        (S => X) = (14368.7:14368.7:6.06194e+06, 14834.4:14834.4:5.77766e+06);
    endspecify
endmodule
`endcelldefine
