`timescale 1ns / 1ps

// W6 to W10 are the untrimmed weights in 1/8 unit. They are the extracted
// arrays' weights rounded to eighths: 96.00, 56.05, 32.01, 16.05 and 8.09
// (w6_eighths to w10_eighths of the arrays bench, signoff run
// signoff/cdac.toml, extracted layout, fixed groups 78 and 6 units).
module sar_ctrl #(
    parameter logic [11:0] W6 = 12'd96,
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
    input  logic [11:0] trim_weight1,
    input  logic [11:0] trim_weight2,
    input  logic [11:0] trim_weight3,
    input  logic [11:0] trim_weight4,
    input  logic [11:0] trim_weight5,
    input  logic [5:0]  trim_offset,
    output logic        sample_p,
    output logic        sample_t,
    output logic        sample_n,
    output logic [10:1] dp,
    output logic [10:1] up,
    output logic        shift,
    output logic [5:0]  trim,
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

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // cycle counter, at 15 in reset so that the first rising edge starts a conversion
    logic [3:0] cycle;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) cycle <= 4'd15;
        else cycle <= cycle + 4'd1;

    // sample switches, closed by the edge that loads test_mode, so they take test_en itself
    always_ff @(posedge clk or negedge reset_n)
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

    // settings, loaded once a conversion at the rising edge of cycle 0
    logic        settings_clk;
    logic        test_mode;
    logic [3:0]  forced_bit;
    logic        forced_high;
    logic [2:0]  dither;
    logic [11:0] weight1, weight2, weight3, weight4, weight5;
    logic [5:0]  offset;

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
            weight1 <= 12'd0;
            weight2 <= 12'd0;
            weight3 <= 12'd0;
            weight4 <= 12'd0;
            weight5 <= 12'd0;
            offset <= 6'd0;
        end else begin
            test_mode <= test_en;
            forced_bit <= test_bit;
            forced_high <= test_force;
            dither <= test_dither;
            weight1 <= trim_weight1;
            weight2 <= trim_weight2;
            weight3 <= trim_weight3;
            weight4 <= trim_weight4;
            weight5 <= trim_weight5;
            offset <= trim_offset;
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
            4'd7: weight = weight3;
            4'd8: weight = weight4;
            4'd9: weight = weight5;
            4'd10: weight = W6;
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
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) sum <= '0;
        else if (cycle == 4'd0) sum <= test_mode ? TEST_BASE - $signed({14'd0, dither}) : $signed({5'd0, weight1});
        else if (cycle == 4'd10 && !test_mode) sum <= {sum_next[SUM_BITS-1:3], 3'b000};
        else if (cycle != 4'd4 && cycle != 4'd15) sum <= sum_next;

    // fine sub-DAC
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) fine <= 3'd0;
        else if (cycle == 4'd0) fine <= 3'd0;
        else if (cycle == 4'd10) fine <= test_mode ? dither : sum_next[2:0];

    // step groups, with dp held inverted so that every flip-flop resets to 0
    logic [10:1] dp_grounded;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            dp_grounded <= '0;
            up <= '0;
        end else if (cycle == 4'd0) begin
            dp_grounded <= test_mode ? 10'b0000001111 : '0;
            up <= '0;
        end else if (cycle == 4'd4) begin
            if (test_mode) dp_grounded[4:1] <= 4'b0000;
        end else if (stepping && (!test_mode || step >= forced_bit)) begin
            if (step_high) dp_grounded[step] <= 1'b1;
            else up[step] <= 1'b1;
        end

    assign dp = ~dp_grounded;

    // shift, offset trim and comparator enable
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            shift <= 1'b0;
            trim <= 6'd0;
            cmp_en <= 1'b0;
        end else if (cycle == 4'd0) begin
            shift <= 1'b0;
            trim <= 6'd0;
        end else if (cycle == 4'd4) begin
            shift <= 1'b1;
            trim <= offset;
            cmp_en <= 1'b1;
        end else if (cycle == 4'd15) begin
            cmp_en <= 1'b0;
        end

    // decisions 0 to 9, oldest at the bottom
    logic [9:0] decisions;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) decisions <= '0;
        else if (stepping) decisions <= {decision, decisions[9:1]};

    // end of conversion, not flagged in the cycle 15 that follows reset
    logic started;

    always_ff @(negedge clk or negedge reset_n)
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
