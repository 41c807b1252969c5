`timescale 1ns / 1ps

// the outputs are split in two vectors because ivlng hangs on a port of more
// than 32 bits, and together they hold the outputs in port order
module sar_ctrl_cosim #(
    parameter logic [11:0] W7 = 12'd56,
    parameter logic [11:0] W8 = 12'd32,
    parameter logic [11:0] W9 = 12'd16,
    parameter logic [11:0] W10 = 12'd8
) (
    input  wire [2:0]  in_vector,
    output wire [30:0] out_upper,
    output wire [25:0] out_lower
);

    localparam int MAX_CONVERSIONS = 65536;

    wire clk;
    wire rst_n;
    wire decision;

    assign {clk, rst_n, decision} = in_vector;

    // settings, nominal and normal mode unless files are named
    logic        test_en = 1'b0;
    logic [3:0]  test_bit = 4'd0;
    logic        test_force = 1'b0;
    logic [2:0]  test_dither = 3'd0;
    logic        test_lower = 1'b0;
    logic [11:0] trim_weight1 = 12'd2240;
    logic [11:0] trim_weight2 = 12'd1200;
    logic [11:0] trim_weight3 = 12'd640;
    logic [11:0] trim_weight4 = 12'd344;
    logic [11:0] trim_weight5 = 12'd184;
    logic [11:0] trim_weight6 = 12'd96;
    logic [11:0] trim_weight3_lower = 12'd640;
    logic [5:0]  trim_offset = 6'd32;
    logic        trim_offset_extend = 1'b0;

    logic [9:0] schedule [MAX_CONVERSIONS];
    int         schedule_length = 0;

    // ngspice takes '=' in sim_args for a parameter, so the plusargs use ':'
    initial begin
        string path;

        if ($value$plusargs("trim:%s", path)) read_trim(path);
        if ($value$plusargs("tests:%s", path)) begin
            read_schedule(path);
            {test_en, test_bit, test_force, test_dither, test_lower} = schedule[0];
        end
    end

    // a message from vvp can land on the line of ngspice's progress output,
    // so it starts a line of its own
    task automatic reject(input string message);
        $display("");
        $fatal(1, "sar_ctrl_cosim: %s", message);
    endtask

    function automatic logic data_line(input string text);
        for (int index = 0; index < text.len(); index++) begin
            if (text[index] == "#") return 1'b0;
            if (text[index] != " " && text[index] != "\t" && text[index] != "\n" && text[index] != "\r")
                return 1'b1;
        end
        return 1'b0;
    endfunction

    task automatic read_trim(input string path);
        int    file;
        int    found;
        int    lines = 0;
        int    value [9];
        string text;
        string extra;

        file = $fopen(path, "r");
        if (file == 0) reject($sformatf("cannot open trim file %s", path));
        while ($fgets(text, file) != 0) begin
            if (!data_line(text)) continue;
            lines++;
            found = $sscanf(text, "%d %d %d %d %d %d %d %d %d %s", value[0], value[1], value[2], value[3],
                            value[4], value[5], value[6], value[7], value[8], extra);
            if (found != 9) reject($sformatf("%s needs nine numbers on a line, not %0d", path, found));
            for (int index = 0; index < 7; index++)
                if (value[index] < 0 || value[index] > 4095)
                    reject($sformatf("%s: weight %0d outside 0..4095", path, value[index]));
            if (value[7] < 0 || value[7] > 63) reject($sformatf("%s: offset %0d outside 0..63", path, value[7]));
            if (value[8] < 0 || value[8] > 1) reject($sformatf("%s: offset extension %0d is not 0 or 1", path, value[8]));
        end
        $fclose(file);
        if (lines != 1) reject($sformatf("%s holds %0d lines of trim, not one", path, lines));
        trim_weight1 = value[0];
        trim_weight2 = value[1];
        trim_weight3 = value[2];
        trim_weight4 = value[3];
        trim_weight5 = value[4];
        trim_weight6 = value[5];
        trim_weight3_lower = value[6];
        trim_offset = value[7];
        trim_offset_extend = value[8];
    endtask

    task automatic read_schedule(input string path);
        int    file;
        int    found;
        int    value [5];
        string text;
        string extra;

        file = $fopen(path, "r");
        if (file == 0) reject($sformatf("cannot open test file %s", path));
        while ($fgets(text, file) != 0) begin
            if (!data_line(text)) continue;
            found = $sscanf(text, "%d %d %d %d %d %s", value[0], value[1], value[2], value[3], value[4], extra);
            if (found != 5) reject($sformatf("%s line %0d has %0d numbers, not five", path, schedule_length + 1, found));
            if (value[0] < 0 || value[0] > 1 || value[1] < 0 || value[1] > 10 || value[2] < 0 || value[2] > 1
                    || value[3] < 0 || value[3] > 7 || value[4] < 0 || value[4] > 1)
                reject($sformatf("%s line %0d: %0d %0d %0d %0d %0d is no test setting", path,
                       schedule_length + 1, value[0], value[1], value[2], value[3], value[4]));
            if (schedule_length == MAX_CONVERSIONS) reject($sformatf("%s is too long", path));
            schedule[schedule_length] = {value[0][0], value[1][3:0], value[2][0], value[3][2:0], value[4][0]};
            schedule_length++;
        end
        $fclose(file);
        if (schedule_length == 0) reject($sformatf("%s holds no test settings", path));
    endtask

    // controller
    wire        sample_p, sample_t, sample_n;
    wire [10:1] dp, up;
    wire        shift;
    wire [6:0]  trim;
    wire [2:0]  fine;
    wire        cmp_en;
    wire [9:0]  code;
    wire [10:0] raw;
    wire        eoc;

    sar_ctrl #(.W7(W7), .W8(W8), .W9(W9), .W10(W10)) controller (
        .clk, .rst_n, .decision, .test_en, .test_bit, .test_force, .test_dither, .test_lower,
        .trim_weight1, .trim_weight2, .trim_weight3, .trim_weight4, .trim_weight5, .trim_weight6,
        .trim_weight3_lower, .trim_offset, .trim_offset_extend,
        .sample_p, .sample_t, .sample_n, .dp, .up, .shift, .trim, .fine, .cmp_en, .code, .raw, .eoc
    );

    assign out_upper = {sample_p, sample_t, sample_n, dp, up, shift, trim};
    assign out_lower = {fine, cmp_en, code, raw, eoc};

    // line n of the schedule applies to conversion n, and the next line is
    // set half a cycle after the controller has sampled the current one
    int conversion = 0;

    logic [9:0] applied [2];

    always @(posedge sample_n) begin
        applied[conversion % 2] = {test_en, test_bit, test_force, test_dither, test_lower};
        conversion++;
        @(negedge clk);
        if (schedule_length > 0)
            {test_en, test_bit, test_force, test_dither, test_lower} =
                schedule[conversion < schedule_length ? conversion : schedule_length - 1];
    end

    // one record a conversion for the trim and the benches, written once eoc
    // has settled, with the settings that conversion ran with
    int records = 0;

    initial begin
        string path;

        if ($value$plusargs("records:%s", path)) begin
            records = $fopen(path, "w");
            if (records == 0) $fatal(1, "sar_ctrl_cosim: cannot write records to %s", path);
        end
    end

    always @(posedge eoc) if (records != 0) begin
        logic [9:0] setting;
        string      decisions;

        #1;
        setting = applied[(conversion - 1) % 2];
        decisions = "";
        for (int index = 0; index <= 10; index++)
            decisions = {decisions, raw[index] === 1'b1 ? "1" : raw[index] === 1'b0 ? "0" : "x"};
        $fdisplay(records, "conversion %0d test %0d bit %0d force %0d dither %0d lower %0d raw %s code %0d",
                  conversion - 1, setting[9], setting[8:5], setting[4], setting[3:1], setting[0],
                  decisions, code);
        $fflush(records);
    end

endmodule
