// Four-bit ripple-carry adder built from the library's mux2_1, inv_1 and tie_1.
module ripple (
    input  [3:0] a,
    input  [3:0] b,
    output [3:0] sum,
    output       carry_out
);

  wire [4:0] carry;
  wire high;

  `TIE tie (.HI(high), .LO(carry[0]));

  genvar i;
  generate
    for (i = 0; i < 4; i = i + 1) begin : slice
      wire b_bar, carry_bar, propagate;

      `INVERTER invert_b (.A(b[i]), .Y(b_bar));
      `INVERTER invert_carry (.A(carry[i]), .Y(carry_bar));
      `MUX xor_ab (.A0(b[i]), .A1(b_bar), .S(a[i]), .X(propagate));
      `MUX xor_sum (.A0(carry[i]), .A1(carry_bar), .S(propagate), .X(sum[i]));
      `MUX select_carry (.A0(a[i]), .A1(carry[i]), .S(propagate), .X(carry[i+1]));
    end
  endgenerate

  assign carry_out = carry[4];

endmodule
