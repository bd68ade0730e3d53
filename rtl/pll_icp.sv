// Pump code from the divide ratio, the band and the searched code, holding Icp Kv / N.
module pll_icp (
    input  logic [3:0] P,     // N / 2, 4 to 8
    input  logic       band,  // 1: slow band
    input  logic [5:0] code,
    output logic [3:0] icp
);

    // GAIN TABLE
    // Oscillator gain in MHz/V for each group of eight codes, group 7 first: the mean over the
    // group of the ring's gain across the window at tt, from the osc bench's tuning table on the
    // schematic of the third-cut ring. The loop
    // budget is 140 uA at 63 MHz/V for N = 16, which is UNITS_AT_16 units of 15 uA at BASE_GAIN,
    // and every entry scales the pump by BASE_GAIN / gain. Retune the rows when the ring changes.
    localparam int UNITS_AT_16 = 14;
    localparam int BASE_GAIN = 42;
    localparam logic [63:0] FAST_GAIN = {8'd88, 8'd93, 8'd98, 8'd103, 8'd107, 8'd111, 8'd114, 8'd117};
    localparam logic [63:0] SLOW_GAIN = {8'd76, 8'd79, 8'd82, 8'd84, 8'd86, 8'd87, 8'd88, 8'd89};

    // PUMP CODE ROM
    // Indexed by {P, band, code group}; rounded to the nearest unit and kept within 1 to 15.
    logic [4*256-1:0] rom;

    for (genvar index = 0; index < 256; index++) begin : g_rom
        localparam int HALF_N = index >> 4;
        localparam int GAIN = ((index >> 3) & 1) ? SLOW_GAIN[8*(index & 7) +: 8] : FAST_GAIN[8*(index & 7) +: 8];
        localparam int EXACT = (2 * UNITS_AT_16 * HALF_N * BASE_GAIN + 8 * GAIN) / (16 * GAIN);
        localparam int UNITS = EXACT < 1 ? 1 : (EXACT > 15 ? 15 : EXACT);
        assign rom[4*index +: 4] = 4'(UNITS);
    end

    assign icp = rom[4*{P, band, code[5:3]} +: 4];

endmodule
