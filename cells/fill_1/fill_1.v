// Fill cell, no logic.
`timescale 1ns / 1ps
`celldefine
module fill_1 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB
`endif
);
endmodule
`endcelldefine
