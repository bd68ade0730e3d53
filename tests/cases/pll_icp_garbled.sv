// Stand-in for pll_icp that does not compile.
module pll_icp (
  input  wire [3:0] P,
  output wire [3:0] icp
  assign icp = P
endmodule
