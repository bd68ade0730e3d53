// Stand-in for pll_icp that leaves icp unknown at one code.
module pll_icp (
  input  wire [3:0] P,
  input  wire       band,
  input  wire [5:0] code,
  output wire [3:0] icp
);
  assign icp = (code == 6'd17) ? 4'bxxxx : 4'd8;
endmodule
