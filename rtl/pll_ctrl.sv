// Control logic of the PLL: start-up, code search, lock detection, drift tracking and registers.
module pll_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb_clk,
    input  logic       win_hi,
    input  logic       win_lo,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_wr,
    output logic [7:0] reg_rdata,
    output logic       bias_en,
    output logic       filt_fast,  // 1: ring's coarse bias filter bypassed
    output logic       band,       // 1: slow band, latch on
    output logic [5:0] code,
    output logic [3:0] icp,
    output logic [3:0] div_prog,
    output logic       div_rst,
    output logic       hold,
    output logic [1:0] hold_sel,   // 0: vmid, 1: vlo, 2: vhi
    output logic       cp_en,
    output logic       lock
);

    localparam logic [2:0] OFF = 3'd0, WAIT = 3'd1, SEARCH = 3'd2, CHECK = 3'd3,
                           ACQUIRE = 3'd4, TRACK = 3'd5, MANUAL = 3'd6;
    localparam logic [1:0] TAP_MID = 2'd0, TAP_LO = 2'd1, TAP_HI = 2'd2;

    localparam int START_CYCLES = 64;
    localparam int SETTLE_CYCLES = 2;
    localparam int TRIAL_CYCLES = 32;
    localparam int LOCK_CYCLES = 64;
    localparam int ACQUIRE_CYCLES = 256;
    localparam int DEBOUNCE_CYCLES = 16;
    localparam int HOLDOFF_CYCLES = 512;

    function automatic logic [9:0] to_binary(input logic [9:0] gray);
        for (int i = 0; i < 10; i++)
            to_binary[i] = ^(gray >> i);
    endfunction

    // REGISTERS
    logic       run, cal_en, track_en, soft_en, manual;
    logic [3:0] half_n;                              // P = N / 2
    logic [7:0] ramp;                                // soft step in units of 32 cycles
    logic [5:0] manual_code;
    logic       manual_band;
    logic [3:0] manual_icp;
    logic       lol, cal_err, at_limit;
    logic [2:0] state;

    logic write_ctrl, write_divide, write_pump, write_code, write_status, write_ramp, divide_ok;
    assign write_ctrl   = reg_wr && reg_addr == 3'd0;
    assign write_divide = reg_wr && reg_addr == 3'd1;
    assign write_pump   = reg_wr && reg_addr == 3'd2;
    assign write_code   = reg_wr && reg_addr == 3'd3;
    assign write_status = reg_wr && reg_addr == 3'd4;
    assign write_ramp   = reg_wr && reg_addr == 3'd5;
    assign divide_ok    = reg_wdata >= 8'd4 && reg_wdata <= 8'd8;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            {manual, soft_en, track_en, cal_en, run} <= 5'b01111;
            half_n <= 4'd8;
            ramp <= 8'd8;
        end else begin
            if (write_ctrl)
                {manual, soft_en, track_en, cal_en, run} <= reg_wdata[4:0];
            if (write_divide && divide_ok)
                half_n <= reg_wdata[3:0];
            if (write_ramp)
                ramp <= reg_wdata;
        end

    // The manual settings start from the values in use, so entering manual mode moves nothing.
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            manual_code <= 6'd32;
            manual_band <= 1'b0;
            manual_icp <= 4'd14;
        end else if (write_ctrl && reg_wdata[4] && !manual) begin
            manual_code <= code;
            manual_band <= band;
            manual_icp <= icp;
        end else if (manual) begin
            if (write_pump)
                manual_icp <= reg_wdata[3:0];
            if (write_code)
                {manual_band, manual_code} <= reg_wdata[6:0];
        end

    always_comb
        case (reg_addr)
            3'd0:    reg_rdata = {3'b000, manual, soft_en, track_en, cal_en, run};
            3'd1:    reg_rdata = {4'b0000, half_n};
            3'd2:    reg_rdata = {4'b0000, icp};
            3'd3:    reg_rdata = {1'b0, band, code};
            3'd4:    reg_rdata = {filt_fast, state, at_limit, cal_err, lol, lock};
            3'd5:    reg_rdata = ramp;
            default: reg_rdata = 8'h00;
        endcase

    // FEEDBACK COUNTER
    // Cleared with the divider by div_rst, so that a search trial counts from the release.
    logic [9:0] fb_binary, fb_gray, fb_next;
    logic       fb_reset_n;
    assign fb_reset_n = rst_n & ~div_rst;
    assign fb_next = fb_binary + 10'd1;

    always_ff @(posedge fb_clk or negedge fb_reset_n)
        if (!fb_reset_n) begin
            fb_binary <= '0;
            fb_gray <= '0;
        end else begin
            fb_binary <= fb_next;
            fb_gray <= fb_next ^ (fb_next >> 1);
        end

    // SYNCHRONISERS
    // Lock detection samples the count on the falling edge, half a period from the feedback edges
    // in lock, so a slip of either sign changes D. A search trial opens at a rising edge and is
    // read at the rising edge 32 cycles later, so that its window is whole reference periods.
    logic [9:0] fall_meta, fall_sync, rise_meta, rise_sync;
    logic       hi_meta, hi_sync, lo_meta, lo_sync;

    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            fall_meta <= '0;
            fall_sync <= '0;
        end else begin
            fall_meta <= fb_gray;
            fall_sync <= fall_meta;
        end

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            rise_meta <= '0;
            rise_sync <= '0;
            {hi_meta, hi_sync, lo_meta, lo_sync} <= '0;
        end else begin
            rise_meta <= fb_gray;
            rise_sync <= rise_meta;
            {hi_meta, hi_sync} <= {win_hi, hi_meta};
            {lo_meta, lo_sync} <= {win_lo, lo_meta};
        end

    // SEQUENCER
    logic       released;                            // divider out of reset, the inverse of div_rst
    logic [9:0] timer;
    logic [2:0] bit_index;
    logic [5:0] base_code;                           // code in use, the step target excluded
    logic       trial_fast, trial_done, run_next, manual_next, search_next, restart;
    logic [5:0] trial_code;
    logic       stepping, step_up, step_alternate, step_request, request_up;
    logic [12:0] ramp_count, ramp_length;
    logic [13:0] sigma, sigma_sum;
    logic [9:0] holdoff;
    logic [8:0] acquire_count;
    logic [4:0] hi_run, lo_run;

    assign run_next    = write_ctrl ? reg_wdata[0] : run;
    assign manual_next = write_ctrl ? reg_wdata[4] : manual;
    assign search_next = write_ctrl ? reg_wdata[1] : cal_en;
    assign restart     = !run_next || state == OFF || state == WAIT || manual_next != (state == MANUAL)
                         || (write_divide && divide_ok && state != MANUAL);
    assign trial_fast  = to_binary(rise_sync) >= 10'(TRIAL_CYCLES);
    assign trial_done  = released && timer == 10'(TRIAL_CYCLES + 1);
    assign ramp_length = {ramp, 5'b00000};
    assign sigma_sum   = sigma + {1'b0, ramp_count};

    always_comb begin
        trial_code = base_code;
        if (trial_fast)
            trial_code[bit_index] = 1'b0;
    end

    // Tracking steps after the debounce and the hold-off; acquisition steps when lock has not
    // come in its time and a comparator is still asserted.
    always_comb begin
        step_request = 1'b0;
        request_up = hi_sync;
        if (track_en && !stepping && released) begin
            if (state == TRACK && holdoff == 0 && (hi_run == DEBOUNCE_CYCLES || lo_run == DEBOUNCE_CYCLES)) begin
                step_request = 1'b1;
                request_up = hi_run == DEBOUNCE_CYCLES;
            end else if (state == ACQUIRE && !lock && acquire_count == ACQUIRE_CYCLES && (hi_sync || lo_sync)) begin
                step_request = 1'b1;
            end
        end
    end

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            state <= OFF;
            released <= 1'b0;
            timer <= '0;
            bit_index <= 3'd5;
            base_code <= 6'd32;
            bias_en <= 1'b0;
            filt_fast <= 1'b0;
            hold <= 1'b1;
            hold_sel <= TAP_MID;
            cp_en <= 1'b0;
            cal_err <= 1'b0;
            at_limit <= 1'b0;
            stepping <= 1'b0;
            step_up <= 1'b0;
            step_alternate <= 1'b0;
            ramp_count <= '0;
            sigma <= '0;
            holdoff <= '0;
            acquire_count <= '0;
        end else begin
            timer <= timer + 10'd1;

            // MODE CHANGES
            if (!run_next) begin
                state <= OFF;
                released <= 1'b0;
                bias_en <= 1'b0;
                filt_fast <= 1'b0;
                hold <= 1'b1;
                hold_sel <= TAP_MID;
                cp_en <= 1'b0;
                stepping <= 1'b0;
            end else if (state == OFF) begin
                state <= WAIT;
                bias_en <= 1'b1;
                filt_fast <= 1'b1;
                timer <= '0;
            end else if (state == WAIT) begin
                if (timer == 10'(START_CYCLES - 1))
                    start(manual_next ? MANUAL : (search_next ? SEARCH : ACQUIRE));
            end else if (manual_next != (state == MANUAL)) begin
                start(manual_next ? MANUAL : (search_next ? SEARCH : ACQUIRE));
            end else if (write_divide && divide_ok && state != MANUAL) begin
                start(search_next ? SEARCH : ACQUIRE);

            // HAND-OVER
            // div_rst, and in the closed states hold, cp_en and filt_fast, change on one reference
            // edge. The bias line stays bypassed until the loop runs, so that every search trial
            // sees a settled ring.
            end else if (!released) begin
                if (timer == 10'(SETTLE_CYCLES - 1)) begin
                    released <= 1'b1;
                    timer <= '0;
                    if (state == ACQUIRE || state == MANUAL) begin
                        hold <= 1'b0;
                        cp_en <= 1'b1;
                        filt_fast <= 1'b0;
                    end
                end

            // CODE SEARCH
            end else if (state == SEARCH && trial_done) begin
                released <= 1'b0;
                timer <= '0;
                base_code <= trial_code;
                if (bit_index != 0) begin
                    bit_index <= bit_index - 3'd1;
                    base_code[bit_index - 3'd1] <= 1'b1;
                end else if (trial_code == 6'd0 || trial_code == 6'd63) begin
                    state <= CHECK;
                    hold_sel <= trial_code == 6'd0 ? TAP_LO : TAP_HI;
                end else begin
                    state <= ACQUIRE;
                end

            // RANGE CHECK
            end else if (state == CHECK && trial_done) begin
                if (hold_sel == TAP_LO ? trial_fast : !trial_fast)
                    cal_err <= 1'b1;
                state <= ACQUIRE;
                released <= 1'b0;
                timer <= '0;
                hold_sel <= TAP_MID;

            // LOCK
            end else if (state == ACQUIRE && lock) begin
                state <= TRACK;
            end else if (state == TRACK && !lock) begin
                state <= ACQUIRE;
                acquire_count <= '0;
            end

            // SOFT STEP
            // A first-order sigma-delta picks the target code in a share of cycles that ramps from
            // 0 to 1 over the ramp register's length.
            if (restart || !released || !(state == ACQUIRE || state == TRACK)) begin
                stepping <= 1'b0;
                step_alternate <= 1'b0;
            end else if (step_request) begin
                acquire_count <= '0;
                holdoff <= 10'(HOLDOFF_CYCLES);
                if (request_up ? base_code == 6'd63 : base_code == 6'd0) begin
                    at_limit <= 1'b1;
                end else if (soft_en && ramp != 0) begin
                    stepping <= 1'b1;
                    step_up <= request_up;
                    ramp_count <= '0;
                    sigma <= '0;
                    step_alternate <= 1'b0;
                end else begin
                    base_code <= request_up ? base_code + 6'd1 : base_code - 6'd1;
                end
            end else if (stepping) begin
                if (ramp_count >= ramp_length) begin
                    stepping <= 1'b0;
                    step_alternate <= 1'b0;
                    base_code <= step_up ? base_code + 6'd1 : base_code - 6'd1;
                    holdoff <= 10'(HOLDOFF_CYCLES);
                end else begin
                    ramp_count <= ramp_count + 13'd1;
                    step_alternate <= sigma_sum >= {1'b0, ramp_length};
                    sigma <= sigma_sum >= {1'b0, ramp_length} ? sigma_sum - {1'b0, ramp_length} : sigma_sum;
                end
            end else if (holdoff != 0) begin
                holdoff <= holdoff - 10'd1;
            end
            if (!restart && state == ACQUIRE && released && !lock && !step_request
                && acquire_count != 9'(ACQUIRE_CYCLES))
                acquire_count <= acquire_count + 9'd1;
        end

    // Entry into a searching or closed state: the divider is held for the settling cycles, vctrl
    // at vmid and the pump off, and a search starts from code 32 with the bias filter bypassed.
    task automatic start(input logic [2:0] next);
        state <= next;
        released <= 1'b0;
        timer <= '0;
        hold <= 1'b1;
        hold_sel <= TAP_MID;
        cp_en <= 1'b0;
        acquire_count <= '0;
        if (next == SEARCH) begin
            bit_index <= 3'd5;
            base_code <= 6'd32;
            filt_fast <= 1'b1;
            cal_err <= 1'b0;
            at_limit <= 1'b0;
        end
    endtask

    // LOCK DETECTION
    // D is the reference count less the sampled feedback count. Lock needs one value of D and
    // quiet comparators for LOCK_CYCLES, and any change of D while locked is a slip.
    logic       closed;
    logic [9:0] ref_count, d_now, d_last, d_lock;
    logic [6:0] quiet;
    assign closed = released && (state == ACQUIRE || state == TRACK || state == MANUAL);
    assign d_now = ref_count - to_binary(fall_sync);

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            lock <= 1'b0;
            lol <= 1'b0;
            ref_count <= '0;
            d_last <= '0;
            d_lock <= '0;
            quiet <= '0;
            hi_run <= '0;
            lo_run <= '0;
        end else begin
            if (write_status && reg_wdata[1])
                lol <= 1'b0;
            if (!closed) begin
                lock <= 1'b0;
                ref_count <= '0;
                quiet <= '0;
                hi_run <= '0;
                lo_run <= '0;
            end else begin
                ref_count <= ref_count + 10'd1;
                d_last <= d_now;
                hi_run <= !hi_sync || stepping ? '0 : (hi_run == DEBOUNCE_CYCLES ? hi_run : hi_run + 5'd1);
                lo_run <= !lo_sync || stepping ? '0 : (lo_run == DEBOUNCE_CYCLES ? lo_run : lo_run + 5'd1);
                if (lock) begin
                    if (d_now != d_lock) begin
                        lock <= 1'b0;
                        lol <= 1'b1;
                        quiet <= '0;
                    end
                end else if (d_now == d_last && !hi_sync && !lo_sync) begin
                    quiet <= quiet + 7'd1;
                    if (quiet == 7'(LOCK_CYCLES - 1)) begin
                        lock <= 1'b1;
                        d_lock <= d_now;
                    end
                end else begin
                    quiet <= '0;
                end
            end
        end

    // ANALOG SETTINGS
    // Band, code and icp leave through flops, so that a soft step's toggling and the pump rule's
    // decoding never glitch the ring's tails or the pump.
    logic [3:0] rule_icp;
    logic [5:0] next_code;
    pll_icp pump_rule (.P(half_n), .band(half_n <= 4'd5), .code(base_code), .icp(rule_icp));

    always_comb
        if (manual)
            next_code = manual_code;
        else if (stepping && step_alternate)
            next_code = step_up ? base_code + 6'd1 : base_code - 6'd1;
        else
            next_code = base_code;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            band <= 1'b0;
            code <= 6'd32;
            icp <= 4'd14;
        end else begin
            band <= manual ? manual_band : half_n <= 4'd5;
            code <= next_code;
            icp <= manual ? manual_icp : rule_icp;
        end

    assign div_prog = half_n;
    assign div_rst = !released;

endmodule
