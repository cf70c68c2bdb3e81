// Buffer, which the test libraries do not hold.
`timescale 1ns / 1ps
`celldefine
module fr272__buf_1 (
    output X,
    input  A
);
    assign X = A;
endmodule
`endcelldefine
