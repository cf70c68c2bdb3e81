// Inverter filed under another cell's name.
`timescale 1ns / 1ps
`celldefine
module fr272__inv_1 (
    output Y,
    input  A
);
    assign Y = ~A;
endmodule
`endcelldefine
