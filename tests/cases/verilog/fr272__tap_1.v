// Well and substrate tie, no logic.
`timescale 1ns / 1ps
`celldefine
module fr272__tap_1 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND
`endif
);
endmodule
`endcelldefine
