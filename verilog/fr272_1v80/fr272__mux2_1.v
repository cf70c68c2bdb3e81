// Written by char/verilog.tcl from build/fr272/verilog/fr272__mux2_1.v, build/lib/fr272__tt_025C_1v80.lib and build/lib/fr272__ss_100C_1v60.lib.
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
        (A0 => X) = (0.186599:0.186599:0.327847, 0.26337:0.26337:0.3977);
        (A1 => X) = (0.188766:0.188766:0.331477, 0.268938:0.268938:0.405611);
        (S => X) = (0.248286:0.248286:0.379165, 0.241053:0.241053:0.412643);
    endspecify
endmodule
`endcelldefine
