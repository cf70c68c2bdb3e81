`timescale 1ns / 1ps
`celldefine
module fr272__nand2_1 (
    output Y,
    input  A,
    input  B
);
    // both inputs high pull the output low
    assign Y = ~(A & B);
endmodule
`endcelldefine
