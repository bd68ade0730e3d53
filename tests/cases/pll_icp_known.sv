// Known-answer stand-in for pll_icp: P plus band plus the code's top bit.
module pll_icp (
  input  wire [3:0] P,
  input  wire       band,
  input  wire [5:0] code,
  output wire [3:0] icp
);
  assign icp = P + band + code[5];
endmodule
