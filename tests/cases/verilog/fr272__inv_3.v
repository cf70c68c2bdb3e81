// Inverter with no timescale.
`celldefine
module fr272__inv_3 (
    output Y,
    input  A
);
    assign Y = ~A;
endmodule
`endcelldefine
