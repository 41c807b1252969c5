`timescale 1ns / 1ps

// W7 to W10 are the untrimmed weights in 1/8 unit. They follow the fine
// sub-DAC, so they must stay whole units; the extracted arrays give 56.14,
// 32.14, 16.06 and 8.03 (w7_eighths to w10_eighths of the arrays bench,
// signoff run signoff/cdac.toml, extracted layout).
module sar_ctrl #(
    parameter logic [11:0] W7 = 12'd56,
    parameter logic [11:0] W8 = 12'd32,
    parameter logic [11:0] W9 = 12'd16,
    parameter logic [11:0] W10 = 12'd8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        decision,
    input  logic        test_en,
    input  logic [3:0]  test_bit,
    input  logic        test_force,
    input  logic [2:0]  test_dither,
    input  logic        test_lower,
    input  logic [11:0] trim_weight1,
    input  logic [11:0] trim_weight2,
    input  logic [11:0] trim_weight3,
    input  logic [11:0] trim_weight4,
    input  logic [11:0] trim_weight5,
    input  logic [11:0] trim_weight6,
    input  logic [11:0] trim_weight3_lower,
    input  logic [5:0]  trim_offset,
    input  logic        trim_offset_extend,
    output logic        sample_p,
    output logic        sample_t,
    output logic        sample_n,
    output logic [10:1] dp,
    output logic [10:1] up,
    output logic        shift,
    output logic [6:0]  trim,
    output logic [2:0]  fine,
    output logic        cmp_en,
    output logic [9:0]  code,
    output logic [10:0] raw,
    output logic        eoc
);

    localparam int SUM_BITS = 17;
    localparam logic signed [SUM_BITS-1:0] TEST_BASE = 17'sd4096;

    // reset release, synchronous to the rising edge
    logic [1:0] reset_sync;
    logic       reset_n;
    logic       reset_clk;
    logic       count_clk;

    // synchroniser, clocked only until it has released the reset
    sky130_fd_sc_hd__dlclkp_1 reset_gate (
        .CLK(clk),
        .GATE(!reset_n),
        .GCLK(reset_clk)
    );

    always_ff @(posedge reset_clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // cycle counter, at 15 in reset so that the first rising edge starts a conversion
    logic [3:0] cycle;

    // every register sits behind a gate, so that none is on clk itself, where
    // the tree builder would pad the branch with delay buffers to match the
    // gated branches. this gate never shuts, because the synchroniser never
    // holds 10
    sky130_fd_sc_hd__dlclkp_1 count_gate (
        .CLK(clk),
        .GATE(reset_sync != 2'b10),
        .GCLK(count_clk)
    );

    always_ff @(posedge count_clk or negedge reset_n)
        if (!reset_n) cycle <= 4'd15;
        else cycle <= cycle + 4'd1;

    // settings, loaded once a conversion at the rising edge of cycle 0
    logic        settings_clk;
    logic        test_mode;
    logic [3:0]  forced_bit;
    logic        forced_high;
    logic [2:0]  dither;
    logic        lowered_start;
    logic [11:0] weight1, weight2, weight3, weight4, weight5, weight6, weight3_lower;
    logic [6:0]  offset;

    sky130_fd_sc_hd__dlclkp_1 settings_gate (
        .CLK(clk),
        .GATE(cycle == 4'd15),
        .GCLK(settings_clk)
    );

    always_ff @(posedge settings_clk or negedge reset_n)
        if (!reset_n) begin
            test_mode <= 1'b0;
            forced_bit <= 4'd0;
            forced_high <= 1'b0;
            dither <= 3'd0;
            lowered_start <= 1'b0;
            weight1 <= 12'd0;
            weight2 <= 12'd0;
            weight3 <= 12'd0;
            weight4 <= 12'd0;
            weight5 <= 12'd0;
            weight6 <= 12'd0;
            weight3_lower <= 12'd0;
            offset <= 7'd0;
        end else begin
            test_mode <= test_en;
            forced_bit <= test_bit;
            forced_high <= test_force;
            dither <= test_dither;
            lowered_start <= test_en && test_lower;
            weight1 <= trim_weight1;
            weight2 <= trim_weight2;
            weight3 <= trim_weight3;
            weight4 <= trim_weight4;
            weight5 <= trim_weight5;
            weight6 <= trim_weight6;
            weight3_lower <= trim_weight3_lower;
            offset <= {trim_offset_extend, trim_offset};
        end

    // step of the current cycle
    logic [3:0] step;
    logic       stepping;
    logic       counted;
    logic       step_high;

    assign step = cycle - 4'd4;
    assign stepping = cycle >= 4'd5 && cycle <= 4'd14;
    assign counted = !test_mode || step > forced_bit;
    assign step_high = (test_mode && step == forced_bit) ? forced_high : decision;

    // gates of the conversion groups
    // a gate latches its enable in the low phase before the rising edge and
    // passes the falling edge at the end of that high phase, so each enable is
    // decoded from the cycle ahead of the one it clocks
    logic sum_clk;
    logic control_clk;
    logic lower_clk;
    logic upper_clk;

    // sum, idle in cycles 4 and 15
    // reset_n keeps it shut in the cycle 15 after reset, which the sum no
    // longer holds through by itself
    sky130_fd_sc_hd__dlclkp_1 sum_gate (
        .CLK(clk),
        .GATE(reset_n && cycle != 4'd3 && cycle != 4'd14),
        .GCLK(sum_clk)
    );

    // sample switches, shift, trim, cmp_en, eoc and started, cycles 0, 3, 4 and 15
    sky130_fd_sc_hd__dlclkp_1 control_gate (
        .CLK(clk),
        .GATE(cycle == 4'd15 || cycle == 4'd2 || cycle == 4'd3 || cycle == 4'd14),
        .GCLK(control_clk)
    );

    // steps 1 to 5, cycles 0, 4 in test mode, and 5 to 9
    sky130_fd_sc_hd__dlclkp_1 lower_gate (
        .CLK(clk),
        .GATE(cycle == 4'd15 || (cycle == 4'd3 && test_mode) || (cycle >= 4'd4 && cycle <= 4'd8)),
        .GCLK(lower_clk)
    );

    // steps 6 to 10 and fine, cycles 0 and 10 to 14
    sky130_fd_sc_hd__dlclkp_1 upper_gate (
        .CLK(clk),
        .GATE(cycle == 4'd15 || (cycle >= 4'd9 && cycle <= 4'd13)),
        .GCLK(upper_clk)
    );

    // sample switches, closed by the edge that loads test_mode, so they take test_en itself
    // they use the rising edges of the control gate's pulses in cycles 0 and 4
    always_ff @(posedge control_clk or negedge reset_n)
        if (!reset_n) begin
            sample_p <= 1'b0;
            sample_t <= 1'b0;
            sample_n <= 1'b0;
        end else if (cycle == 4'd15) begin
            sample_p <= !test_en;
            sample_t <= test_en;
            sample_n <= 1'b1;
        end else if (cycle == 4'd3) begin
            sample_p <= 1'b0;
            sample_t <= 1'b0;
            sample_n <= 1'b0;
        end

    // step 3 once step 1 has lowered the n plate: its decisions then fall at
    // a lower common mode, where the comparator's offset differs
    logic n_lowered;

    assign n_lowered = up[1];

    // running sum in eighths of a unit
    logic [11:0]                weight;
    logic                       adding;
    logic                       subtracting;
    logic signed [SUM_BITS-1:0] sum;
    logic signed [SUM_BITS-1:0] sum_next;
    logic signed [SUM_BITS-4:0] units;
    logic [9:0]                 code_next;

    always_comb begin
        weight = 12'd0;
        adding = 1'b0;
        subtracting = 1'b0;
        case (cycle)
            4'd1: weight = weight2;
            4'd2: weight = weight3;
            4'd3: weight = weight4;
            4'd5: weight = weight1;
            4'd6: weight = weight2;
            4'd7: weight = n_lowered ? weight3_lower : weight3;
            4'd8: weight = weight4;
            4'd9: weight = weight5;
            4'd10: weight = weight6;
            4'd11: weight = W7;
            4'd12: weight = W8;
            4'd13: weight = W9;
            4'd14: weight = W10;
            4'd15: weight = 12'd8;
            default: weight = 12'd0;
        endcase

        // mid-scale is built up in cycles 1 to 3, the steps in 5 to 14
        if (cycle >= 4'd1 && cycle <= 4'd3) begin
            adding = !test_mode;
        end else if (stepping) begin
            adding = counted && decision;
            subtracting = counted && !decision;
        end else if (cycle == 4'd15) begin
            subtracting = !decision;
        end
    end

    always_comb begin
        sum_next = sum;
        if (adding) sum_next = sum + $signed({5'd0, weight});
        else if (subtracting) sum_next = sum - $signed({5'd0, weight});
    end

    assign units = sum_next >>> 3;
    assign code_next = units < 0 ? 10'd0 : units > 1023 ? 10'd1023 : units[9:0];

    // test mode starts at 512 units less the dither, so that the code needs
    // no offset adder and the dither leaves the sum before the steps
    always_ff @(negedge sum_clk or negedge reset_n)
        if (!reset_n) sum <= '0;
        else if (cycle == 4'd0) sum <= test_mode ? TEST_BASE - $signed({14'd0, dither}) : $signed({5'd0, weight1});
        else if (cycle == 4'd10 && !test_mode) sum <= {sum_next[SUM_BITS-1:3], 3'b000};
        else sum <= sum_next;

    // fine sub-DAC
    always_ff @(negedge upper_clk or negedge reset_n)
        if (!reset_n) fine <= 3'd0;
        else if (cycle == 4'd0) fine <= 3'd0;
        else if (cycle == 4'd10) fine <= test_mode ? dither : sum_next[2:0];

    // step groups, with dp held inverted so that every flip-flop resets to 0,
    // and decisions 0 to 9 kept by step, oldest at the bottom
    logic [10:1] dp_grounded;
    logic [9:0]  decisions;

    for (genvar i = 1; i <= 10; i++) begin : steps
        logic step_clk;

        assign step_clk = i <= 5 ? lower_clk : upper_clk;

        always_ff @(negedge step_clk or negedge reset_n)
            if (!reset_n) begin
                dp_grounded[i] <= 1'b0;
                up[i] <= 1'b0;
                decisions[i-1] <= 1'b0;
            end else if (cycle == 4'd0) begin
                dp_grounded[i] <= test_mode && i <= 4;
                up[i] <= 1'b0;
            end else if (cycle == 4'd4) begin
                // a lowered start keeps Dp1 at ground and lowers the n plate by Dn1
                if (test_mode && i <= 4) begin
                    dp_grounded[i] <= i == 1 && lowered_start;
                    if (i == 1) up[i] <= lowered_start;
                end
            end else if (stepping && step == 4'(i)) begin
                decisions[i-1] <= decision;
                if (!test_mode || step >= forced_bit) begin
                    if (step_high) dp_grounded[i] <= 1'b1;
                    else up[i] <= 1'b1;
                end
            end
    end

    assign dp = ~dp_grounded;

    // shift, offset trim and comparator enable
    always_ff @(negedge control_clk or negedge reset_n)
        if (!reset_n) begin
            shift <= 1'b0;
            trim <= 7'd0;
            cmp_en <= 1'b0;
        end else if (cycle == 4'd0) begin
            shift <= 1'b0;
            trim <= 7'd0;
        end else if (cycle == 4'd4) begin
            // trim[6] lowers the p plate by 16 units, which lifts the top of
            // the offset range above the n plate's six binary groups
            shift <= 1'b1;
            trim <= offset;
            cmp_en <= 1'b1;
        end else if (cycle == 4'd15) begin
            cmp_en <= 1'b0;
        end

    // end of conversion, not flagged in the cycle 15 that follows reset
    logic started;

    always_ff @(negedge control_clk or negedge reset_n)
        if (!reset_n) begin
            started <= 1'b0;
            eoc <= 1'b0;
        end else begin
            if (cycle == 4'd0) started <= 1'b1;
            if (cycle == 4'd15) eoc <= started;
            else if (cycle == 4'd3) eoc <= 1'b0;
        end

    // result, loaded at the falling edge of cycle 15 by a gate that latches
    // its enable in the low phase before, so the enable is cycle 14
    logic result_clk;

    sky130_fd_sc_hd__dlclkp_1 result_gate (
        .CLK(clk),
        .GATE(cycle == 4'd14 && started),
        .GCLK(result_clk)
    );

    always_ff @(negedge result_clk or negedge reset_n)
        if (!reset_n) begin
            code <= 10'd0;
            raw <= 11'd0;
        end else begin
            code <= code_next;
            raw <= {decision, decisions};
        end

endmodule
