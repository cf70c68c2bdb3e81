// Inverter.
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
endmodule
`endcelldefine
