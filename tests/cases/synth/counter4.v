// 4-bit counter with enable, registered output
module counter4 (input clk, input en, output reg [3:0] q);
  reg [3:0] c;
  always @(posedge clk) begin
    if (en) c <= c + 4'd1;
    q <= c;
  end
endmodule
