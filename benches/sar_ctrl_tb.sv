`timescale 1ns / 1ps

module sar_ctrl_tb;

    localparam real HALF_PERIOD = 31.25;
    localparam int MAX_CASES = 4096;
    localparam int FIELDS = 42;
    localparam int REPORTED = 20;
    localparam int NONE = -1;

    // stimulus
    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        decision = 1'bx;
    logic        test_en;
    logic [3:0]  test_bit;
    logic        test_force;
    logic [2:0]  test_dither;
    logic        test_lower;
    logic [11:0] trim_weight1, trim_weight2, trim_weight3, trim_weight4, trim_weight5, trim_weight6;
    logic [11:0] trim_weight3_lower;
    logic [5:0]  trim_offset;
    logic        trim_offset_extend;

    always #(HALF_PERIOD) clk = !clk;

    // outputs of both controllers
    typedef struct packed {
        logic        sample_p;
        logic        sample_t;
        logic        sample_n;
        logic [10:1] dp;
        logic [10:1] up;
        logic        shift;
        logic [6:0]  trim;
        logic [2:0]  fine;
        logic        cmp_en;
        logic [9:0]  code;
        logic [10:0] raw;
        logic        eoc;
    } outputs_t;

    outputs_t out;
    outputs_t alt;

    sar_ctrl dut (
        .clk, .rst_n, .decision, .test_en, .test_bit, .test_force, .test_dither, .test_lower,
        .trim_weight1, .trim_weight2, .trim_weight3, .trim_weight4, .trim_weight5, .trim_weight6,
        .trim_weight3_lower, .trim_offset, .trim_offset_extend,
        .sample_p(out.sample_p), .sample_t(out.sample_t), .sample_n(out.sample_n),
        .dp(out.dp), .up(out.up), .shift(out.shift), .trim(out.trim), .fine(out.fine),
        .cmp_en(out.cmp_en), .code(out.code), .raw(out.raw), .eoc(out.eoc)
    );

    sar_ctrl #(.W7(12'd53), .W8(12'd30), .W9(12'd15), .W10(12'd9)) dut_alt (
        .clk, .rst_n, .decision, .test_en, .test_bit, .test_force, .test_dither, .test_lower,
        .trim_weight1, .trim_weight2, .trim_weight3, .trim_weight4, .trim_weight5, .trim_weight6,
        .trim_weight3_lower, .trim_offset, .trim_offset_extend,
        .sample_p(alt.sample_p), .sample_t(alt.sample_t), .sample_n(alt.sample_n),
        .dp(alt.dp), .up(alt.up), .shift(alt.shift), .trim(alt.trim), .fine(alt.fine),
        .cmp_en(alt.cmp_en), .code(alt.code), .raw(alt.raw), .eoc(alt.eoc)
    );

    // vectors, one entry a case
    logic [9:0]  settings [MAX_CASES];
    logic [83:0] weights [MAX_CASES];
    logic [6:0]  offsets [MAX_CASES];
    logic [10:0] raws [MAX_CASES];
    logic [9:0]  codes [MAX_CASES];
    logic [2:0]  fines [MAX_CASES];
    logic [9:0]  codes_alt [MAX_CASES];
    logic [2:0]  fines_alt [MAX_CASES];
    logic [10:1] dp_sampling [MAX_CASES];
    logic [10:1] dp_shifted [MAX_CASES];
    logic [10:1] up_shifted [MAX_CASES];
    logic [10:1] dp_steps [MAX_CASES][1:10];
    logic [10:1] up_steps [MAX_CASES][1:10];
    int          case_count = 0;

    function automatic int field_limit(input int field);
        if (field == 0 || field == 2 || field == 4 || field == 13) return 1;
        if (field == 1) return 15;
        if (field == 3 || field == 16 || field == 18) return 7;
        if (field >= 5 && field <= 11) return 4095;
        if (field == 12) return 63;
        if (field == 14) return 2047;
        return 1023;
    endfunction

    task automatic read_vectors(input string path);
        int    file;
        int    line_number = 0;
        int    found;
        string text;
        string extra;
        int    values [FIELDS];

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open vector file %s", path);
        while (!$feof(file)) begin
            text = "";
            if ($fgets(text, file) == 0) break;
            line_number++;
            if (text.len() == 0 || text[0] == "#" || text == "\n") continue;
            found = $sscanf(text,
                "%d %d %d %d %d %d %d %d %d %d %d %d %d %d %h %d %d %d %d %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %s",
                values[0], values[1], values[2], values[3], values[4], values[5], values[6], values[7],
                values[8], values[9], values[10], values[11], values[12], values[13], values[14],
                values[15], values[16], values[17], values[18], values[19], values[20], values[21],
                values[22], values[23], values[24], values[25], values[26], values[27], values[28],
                values[29], values[30], values[31], values[32], values[33], values[34], values[35],
                values[36], values[37], values[38], values[39], values[40], values[41], extra);
            if (found != FIELDS) $fatal(1, "%s line %0d: %0d fields, expected %0d", path, line_number, found, FIELDS);
            for (int field = 0; field < FIELDS; field++)
                if (values[field] < 0 || values[field] > field_limit(field))
                    $fatal(1, "%s line %0d: field %0d is %0d, outside 0..%0d", path, line_number, field + 1,
                           values[field], field_limit(field));
            if (case_count == MAX_CASES) $fatal(1, "%s: more than %0d cases", path, MAX_CASES);
            settings[case_count] = {values[0][0], values[1][3:0], values[2][0], values[3][2:0], values[4][0]};
            weights[case_count] = {values[5][11:0], values[6][11:0], values[7][11:0], values[8][11:0],
                                   values[9][11:0], values[10][11:0], values[11][11:0]};
            offsets[case_count] = {values[13][0], values[12][5:0]};
            raws[case_count] = values[14];
            codes[case_count] = values[15];
            fines[case_count] = values[16];
            codes_alt[case_count] = values[17];
            fines_alt[case_count] = values[18];
            dp_sampling[case_count] = values[19];
            dp_shifted[case_count] = values[20];
            up_shifted[case_count] = values[21];
            for (int k = 1; k <= 10; k++) begin
                dp_steps[case_count][k] = values[21 + k];
                up_steps[case_count][k] = values[31 + k];
            end
            case_count++;
        end
        $fclose(file);
        if (case_count == 0) $fatal(1, "%s holds no cases", path);
    endtask

    // checking
    int    failures = 0;
    int    unknown_outputs = 0;
    int    passed = 0;
    int    failed = 0;
    int    case_failures = 0;
    string where;

    task automatic fail(input string what);
        failures++;
        case_failures++;
        if (failures <= REPORTED) $display("mismatch: %s, %s at %0t", where, what, $time);
    endtask

    task automatic expect_bits(input string name, input logic [31:0] seen, input logic [31:0] wanted);
        if (seen !== wanted) fail($sformatf("%s is %h, expected %h", name, seen, wanted));
    endtask

    // the alternate controller differs only in code and fine
    task automatic expect_alternate_same();
        outputs_t masked_out;
        outputs_t masked_alt;
        masked_out = out;
        masked_alt = alt;
        {masked_out.code, masked_out.fine} = '0;
        {masked_alt.code, masked_alt.fine} = '0;
        if (masked_out !== masked_alt) fail("the controllers differ");
    endtask

    task automatic expect_samples(input logic closed, input logic test);
        expect_bits("sample_p", out.sample_p, closed && !test);
        expect_bits("sample_t", out.sample_t, closed && test);
        expect_bits("sample_n", out.sample_n, closed);
        expect_alternate_same();
    endtask

    task automatic expect_dac(input logic [10:1] dp, input logic [10:1] up, input logic shift,
                              input logic [6:0] trim, input logic cmp_en);
        expect_bits("dp", out.dp, dp);
        expect_bits("up", out.up, up);
        expect_bits("shift", out.shift, shift);
        expect_bits("trim", out.trim, trim);
        expect_bits("cmp_en", out.cmp_en, cmp_en);
        expect_alternate_same();
    endtask

    task automatic expect_result(input logic [9:0] code, input logic [9:0] code_alt,
                                 input logic [10:0] raw, input logic eoc);
        expect_bits("code", out.code, code);
        expect_bits("code_alt", alt.code, code_alt);
        expect_bits("raw", out.raw, raw);
        expect_bits("eoc", out.eoc, eoc);
    endtask

    task automatic expect_fine(input logic [2:0] fine, input logic [2:0] fine_alt);
        expect_bits("fine", out.fine, fine);
        expect_bits("fine_alt", alt.fine, fine_alt);
    endtask

    task automatic expect_reset_levels();
        expect_samples(1'b0, 1'b0);
        expect_dac('1, '0, 1'b0, 7'd0, 1'b0);
        expect_fine(3'd0, 3'd0);
        expect_result(10'd0, 10'd0, 11'd0, 1'b0);
    endtask

    task automatic tally(input string name);
        if (case_failures == 0) passed++;
        else begin
            failed++;
            if (failed <= REPORTED) $display("FAILED: %s", name);
        end
        case_failures = 0;
    endtask

    // unknown outputs, 1 ns after and 1 ns before every clock edge
    logic released = 1'b0;

    always @(posedge rst_n) released = 1'b1;

    // reduction xor, because Icarus takes the branch of $isunknown on a concatenation
    task automatic count_unknown();
        if (^{out.sample_p, out.sample_t, out.sample_n} === 1'bx) unknown_outputs++;
        if (^{out.dp, out.up, out.shift, out.trim, out.fine} === 1'bx) unknown_outputs++;
        if (^{out.cmp_en, out.code, out.raw, out.eoc} === 1'bx) unknown_outputs++;
        if (^alt === 1'bx) unknown_outputs++;
    endtask

    always @(clk) begin
        #1.0;
        if (released) count_unknown();
    end

    always @(clk) begin
        #(HALF_PERIOD - 1.0);
        if (released) count_unknown();
    end

    // inputs of one conversion, and garbage once they have been sampled
    int seed = 1;

    task automatic apply_settings(input int n);
        {test_en, test_bit, test_force, test_dither, test_lower} = settings[n];
        {trim_weight1, trim_weight2, trim_weight3, trim_weight4, trim_weight5, trim_weight6,
         trim_weight3_lower} = weights[n];
        {trim_offset_extend, trim_offset} = offsets[n];
    endtask

    task automatic scramble_settings();
        {test_en, test_bit, test_force, test_dither, test_lower} = $random(seed);
        {trim_weight1, trim_weight2} = $random(seed);
        {trim_weight3, trim_weight4} = $random(seed);
        {trim_weight5, trim_offset} = $random(seed);
        {trim_weight6, trim_weight3_lower, trim_offset_extend} = $random(seed);
    endtask

    // one conversion, entered 1 ns after the rising edge of cycle 0 with its
    // settings applied and left 1 ns after the falling edge of cycle 15, while
    // the result of case previous (none after a reset) is presented
    task automatic convert(input int n, input int previous);
        logic        test;
        logic        presented;
        logic [9:0]  last_code;
        logic [9:0]  last_code_alt;
        logic [10:0] last_raw;
        logic [10:1] dp;
        logic [10:1] up;

        test = settings[n][9];
        presented = previous != NONE;
        last_code = presented ? codes[previous] : 10'd0;
        last_code_alt = presented ? codes_alt[previous] : 10'd0;
        last_raw = presented ? raws[previous] : 11'd0;

        where = "rising edge of cycle 0";
        expect_samples(1'b1, test);
        #4.0 scramble_settings();

        // track
        for (int cycle = 0; cycle < 4; cycle++) begin
            if (cycle > 0) begin
                @(posedge clk) #1.0;
                where = $sformatf("rising edge of cycle %0d", cycle);
                expect_samples(1'b1, test);
            end
            @(negedge clk) #1.0;
            where = $sformatf("falling edge of cycle %0d", cycle);
            expect_samples(1'b1, test);
            expect_dac(dp_sampling[n], '0, 1'b0, 7'd0, 1'b0);
            expect_fine(3'd0, 3'd0);
            expect_result(last_code, last_code_alt, last_raw, presented && cycle < 3);
        end

        // shift
        @(posedge clk) #1.0;
        where = "rising edge of cycle 4";
        expect_samples(1'b0, 1'b0);
        @(negedge clk) #1.0;
        where = "falling edge of cycle 4";
        expect_samples(1'b0, 1'b0);
        expect_dac(dp_shifted[n], up_shifted[n], 1'b1, offsets[n], 1'b1);
        expect_fine(3'd0, 3'd0);
        expect_result(last_code, last_code_alt, last_raw, 1'b0);

        // decisions, steps and result
        dp = dp_shifted[n];
        up = up_shifted[n];
        for (int j = 0; j <= 10; j++) begin
            @(posedge clk);
            decision = 1'bx;
            #10.0 decision = raws[n][j];
            @(negedge clk) #1.0;
            where = $sformatf("falling edge of cycle %0d", 5 + j);
            expect_samples(1'b0, 1'b0);
            if (j < 10) begin
                dp = dp_steps[n][j + 1];
                up = up_steps[n][j + 1];
            end
            expect_dac(dp, up, 1'b1, offsets[n], j < 10);
            if (j < 5) expect_fine(3'd0, 3'd0);
            else expect_fine(fines[n], fines_alt[n]);
            if (j < 10) expect_result(last_code, last_code_alt, last_raw, 1'b0);
            else expect_result(codes[n], codes_alt[n], raws[n], 1'b1);
        end
    endtask

    // the first rising edge of sample_n starts a conversion
    task automatic find_conversion(output logic found);
        found = 1'b0;
        for (int edges = 0; edges < 8 && !found; edges++) begin
            @(posedge clk) #1.0;
            found = out.sample_n === 1'b1;
        end
        if (!found) fail("no conversion started within 8 cycles");
    endtask

    initial begin
        string path;
        logic  found;

        if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=FILE given");
        read_vectors(path);
        $display("%0d cases read from %s", case_count, path);

        // reset at power-up, released between edges, with the latch still unknown
        apply_settings(0);
        #5.0 rst_n = 1'b0;
        #2.0;
        where = "reset";
        expect_reset_levels();
        #193.3 rst_n = 1'b1;
        where = "reset released";
        expect_reset_levels();
        find_conversion(found);
        if (found) convert(0, NONE);
        tally("reset at power-up");

        // reset in the middle of a conversion
        apply_settings(1);
        repeat (9) @(posedge clk);
        #17.0 rst_n = 1'b0;
        #1.0;
        where = "reset in cycle 8";
        expect_reset_levels();
        repeat (2) @(negedge clk);
        #7.7 rst_n = 1'b1;
        find_conversion(found);
        if (found) convert(1, NONE);
        tally("reset in cycle 8");

        // the remaining cases
        for (int n = 2; n < case_count; n++) begin
            apply_settings(n);
            @(posedge clk) #1.0;
            convert(n, n - 1);
            tally($sformatf("case %0d", n));
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
