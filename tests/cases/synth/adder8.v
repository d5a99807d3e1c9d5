// 8-bit ripple-carry adder with carry in and carry out (combinational)
module adder8 (input [7:0] a, input [7:0] b, input ci, output [7:0] s, output co);
  wire [8:0] c;
  assign c[0] = ci;
  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : bit
      assign s[i] = a[i] ^ b[i] ^ c[i];
      assign c[i + 1] = (a[i] & b[i]) | (c[i] & (a[i] ^ b[i]));
    end
  endgenerate
  assign co = c[8];
endmodule
