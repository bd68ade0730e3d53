// Test harness around pll_ctrl that plays the plant's feedback edges and comparator levels.
`timescale 1ps / 1ps
module ctrl_harness (
    input  logic         ref_clk,
    input  logic         rst_n,
    input  logic [2:0]   reg_addr,
    input  logic [7:0]   reg_wdata,
    input  logic         reg_wr,
    input  logic [71:0]  plan,       // toggle, win_hi, win_lo, edge count[2:0], four edge delays[15:0] in ps
    output logic [7:0]   reg_rdata,
    output logic [22:0]  settings,   // bias_en, filt_fast, band, code, icp, div_prog, hold, hold_sel, cp_en, div_rst, lock
    output logic         bias_en,
    output logic         filt_fast,
    output logic         band,
    output logic [5:0]   code,
    output logic [3:0]   icp,
    output logic [3:0]   div_prog,
    output logic         div_rst,
    output logic         hold,
    output logic [1:0]   hold_sel,
    output logic         cp_en,
    output logic         lock
);

    localparam int PULSE_PS = 2000;
    localparam int WINDOW_PS = 18999;  // comparators change 1 ns before the next reference edge

    logic [3:0] pulse = '0;
    logic       fb_clk, win_hi = 1'b0, win_lo = 1'b0;

    // FEEDBACK AND COMPARATORS
    // The plan is written 1 ps after a reference edge, so each delay is 1 ps short of the plant's.
    // Delayed non-blocking assignments let a pulse end in the next reference period.
    for (genvar slot = 0; slot < 4; slot++) begin : g_slot
        always @(plan)
            if (plan[5:3] > slot) begin
                pulse[slot] <= #(plan[6 + 16*slot +: 16]) 1'b1;
                pulse[slot] <= #(plan[6 + 16*slot +: 16] + PULSE_PS) 1'b0;
            end
    end

    always @(plan) begin
        win_hi <= #(WINDOW_PS) plan[1];
        win_lo <= #(WINDOW_PS) plan[2];
    end

    assign fb_clk = |pulse;
    assign settings = {bias_en, filt_fast, band, code, icp, div_prog, hold, hold_sel, cp_en, div_rst, lock};

    pll_ctrl core (.*);

endmodule
