// parity of a 16-bit word: an XOR reduction tree, and its complement (odd / even parity)
module parity16 (input [15:0] d, output p, output pn);
  assign p = ^d;
  assign pn = ~^d;
endmodule
