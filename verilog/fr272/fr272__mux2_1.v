// Written by char/verilog.tcl from build/fr272/verilog/fr272__mux2_1.v, build/lib/fr272__tt_025C_0v40.lib and build/lib/fr272__ss_n40C_0v40.lib.
`timescale 1ns / 1ps
`celldefine
module fr272__mux2_1 (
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
        (A0 => X) = (16665.6:16665.6:6.8596e+06, 4653.71:4653.71:2.71762e+06);
        (A1 => X) = (16841.6:16841.6:6.89494e+06, 4639.67:4639.67:2.71329e+06);
        (S => X) = (14376.1:14376.1:6.06468e+06, 14822.3:14822.3:5.77267e+06);
    endspecify
endmodule
`endcelldefine
