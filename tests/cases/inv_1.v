`celldefine
module inv_1 (
    output Y,
    input  A
);
    assign Y = ~A;
endmodule
`endcelldefine
