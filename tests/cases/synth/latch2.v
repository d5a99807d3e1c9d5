// 2-bit transparent latch (open while en = 1) in front of a register: dfflibmap's latch mapping
module latch2 (input clk, input en, input [1:0] d, output reg [1:0] q);
  reg [1:0] l;
  always @* if (en) l = d;
  always @(posedge clk) q <= l;
endmodule
