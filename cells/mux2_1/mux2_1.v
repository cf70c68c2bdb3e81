// Two-input multiplexer.
`timescale 1ns / 1ps
`celldefine
module mux2_1 (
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
endmodule
`endcelldefine
