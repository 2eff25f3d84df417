// Settling run divider from its preset: div edges at about 100 MHz and no unknown state
`timescale 1ps/1ps
module tb;
  logic [0:0] in = 0; logic [0:0] out;
  mash_divider_cosim dut(.in(in), .out(out));
  always #208 in = ~in;
  int edges = 0, xs = 0;
  always @(posedge out[0]) edges++;
  always @(posedge in[0]) if ($isunknown(dut.p_flop) || $isunknown(out)) xs++;
  initial begin #2000000; $display("div edges %0d x %0d", edges, xs); $finish; end
endmodule
