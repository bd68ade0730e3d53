// Reset test of pll_ctrl: every output must be known during reset and after its release.
`timescale 1ns / 1ps
module reset_tb;

    logic       ref_clk = 1'b0, rst_n = 1'b0, fb_clk = 1'b0, win_hi = 1'b0, win_lo = 1'b0, reg_wr = 1'b0;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic [7:0] reg_rdata;
    logic       bias_en, filt_fast, band, div_rst, hold, cp_en, lock;
    logic [5:0] code;
    logic [3:0] icp, div_prog;
    logic [1:0] hold_sel;

    pll_ctrl dut (.*);

    always #10 ref_clk = !ref_clk;

    // UNKNOWN BITS
    // A bit counts once however often it is unknown. The register read port is checked at every
    // address.
    localparam int WIDTH = 8 + 1 + 1 + 1 + 6 + 4 + 4 + 1 + 1 + 2 + 1 + 1;
    logic [WIDTH-1:0] outputs, seen;
    assign outputs = {reg_rdata, bias_en, filt_fast, band, code, icp, div_prog, div_rst, hold, hold_sel, cp_en, lock};

    task automatic check();
        for (int bit_index = 0; bit_index < WIDTH; bit_index++)
            if ($isunknown(outputs[bit_index]))
                seen[bit_index] = 1'b1;
    endtask

    initial begin
        seen = '0;
        repeat (3) @(posedge ref_clk);
        #1 check();
        #4 rst_n = 1'b1;
        repeat (200) begin
            @(posedge ref_clk);
            for (int address = 0; address < 8; address++) begin
                reg_addr = 3'(address);
                #0.1 check();
            end
        end
        $display("unknown_bits = %0d", $countones(seen));
        $finish;
    end

endmodule
