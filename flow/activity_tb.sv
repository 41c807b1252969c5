`timescale 1ns / 1ps

module sar_ctrl_activity;

    // 16 MHz, 1 MS/s
    localparam real HALF_PERIOD = 31.25;
    localparam int CONVERSIONS = 8;
    localparam int CYCLES = 16;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        decision = 1'b0;
    logic [10:1] dp, up;
    logic [6:0]  trim;
    logic [2:0]  fine;
    logic [9:0]  code;
    logic [10:0] raw;
    logic        sample_p, sample_t, sample_n, shift, cmp_en, eoc;
    integer      seed = 11;
    int          ends = 0;

    always #(HALF_PERIOD) clk = !clk;

    sar_ctrl dut (
        .clk, .rst_n, .decision,
        .test_en(1'b0), .test_bit(4'd0), .test_force(1'b0), .test_dither(3'd0), .test_lower(1'b0),
        .trim_weight1(12'd2240), .trim_weight2(12'd1200), .trim_weight3(12'd640),
        .trim_weight4(12'd344), .trim_weight5(12'd184), .trim_weight6(12'd96),
        .trim_weight3_lower(12'd640), .trim_offset(6'd32), .trim_offset_extend(1'b0),
        .sample_p, .sample_t, .sample_n, .dp, .up, .shift, .trim, .fine,
        .cmp_en, .code, .raw, .eoc
    );

    // comparator, 10 ns after each rising edge while enabled
    always @(posedge clk) begin
        #10.0;
        if (cmp_en === 1'b1) decision = $random(seed) & 1;
    end

    always @(posedge eoc) begin
        ends++;
        #1.0 $display("result %0d code %0d raw %h", ends, code, raw);
    end

    // nominal trim, random decisions
    initial begin
        #100.0 rst_n = 1'b1;
        @(posedge sample_n);
        @(posedge sample_n);
        $dumpfile("activity.vcd");
        $dumpvars(0, dut);
        ends = 0;
        #(CONVERSIONS * CYCLES * 2 * HALF_PERIOD);
        if (ends != CONVERSIONS) $fatal(1, "%0d conversions ended, expected %0d", ends, CONVERSIONS);
        if (^{code, raw, dp, up} === 1'bx) $fatal(1, "outputs are unknown");
        $display("conversions = %0d", ends);
        $finish;
    end

endmodule
