`timescale 1ns / 1ps

module encoder_tb;

    localparam int TAPS = 96;

    typedef struct packed {
        logic [7:0]  toa_code;
        logic [7:0]  cal1_code;
        logic [7:0]  cal2_code;
        logic [11:0] toa_ps;
        logic        valid;
        logic        overflow;
    } word_t;

    logic            clk = 1'b0;
    logic            rst_n = 1'b0;
    logic            strobed = 1'b0;
    logic [TAPS-1:0] therm = '0;

    logic [7:0]  toa_code;
    logic [7:0]  cal1_code;
    logic [7:0]  cal2_code;
    logic [11:0] toa_ps;
    logic        valid;
    logic        overflow;

    int checks = 0;
    int failures = 0;
    int valid_edges = 0;
    int overflow_edges = 0;
    int gated_clocks = 0;

    tdc_encoder #(.TAPS(TAPS)) dut (
        .clk(clk),
        .rst_n(rst_n),
        .strobed(strobed),
        .therm(therm),
        .toa_code(toa_code),
        .cal1_code(cal1_code),
        .cal2_code(cal2_code),
        .toa_ps(toa_ps),
        .valid(valid),
        .overflow(overflow)
    );

    always #12.5 clk = ~clk;

    always @(posedge valid) valid_edges++;
    always @(posedge overflow) overflow_edges++;
    always @(posedge dut.enc_clk) gated_clocks++;

    // PATTERNS
    function automatic logic [TAPS-1:0] thermometer(input int passed);
        logic [TAPS-1:0] pattern;
        for (int k = 0; k < TAPS; k++) pattern[k] = k < passed;
        return pattern;
    endfunction

    function automatic word_t word(input int code, input int cal1, input int cal2, input int ps,
                                   input logic is_valid, input logic is_overflow);
        word_t result;
        result.toa_code = 8'(code);
        result.cal1_code = 8'(cal1);
        result.cal2_code = 8'(cal2);
        result.toa_ps = 12'(ps);
        result.valid = is_valid;
        result.overflow = is_overflow;
        return result;
    endfunction

    // CHECKS
    task automatic compare(input string name, input word_t expected);
        checks++;
        if (toa_code !== expected.toa_code || cal1_code !== expected.cal1_code ||
            cal2_code !== expected.cal2_code || toa_ps !== expected.toa_ps ||
            valid !== expected.valid || overflow !== expected.overflow) begin
            failures++;
            $display("MISMATCH %s at %0.1f ns: got %0d %0d %0d %0d valid %b overflow %b, expected %0d %0d %0d %0d valid %b overflow %b",
                     name, $realtime, toa_code, cal1_code, cal2_code, toa_ps, valid, overflow,
                     expected.toa_code, expected.cal1_code, expected.cal2_code, expected.toa_ps,
                     expected.valid, expected.overflow);
        end
    endtask

    // Checks wait in time order and are taken 2 ns after the CLK fall they name.
    realtime due[$];
    string   labels[$];
    logic [$bits(word_t)-1:0] wanted[$];

    task automatic expect_at(input string name, input realtime start, input realtime after, input word_t expected);
        due.push_back(start + after);
        labels.push_back(name);
        wanted.push_back(expected);
    endtask

    always @(negedge clk) begin
        #2;
        while (due.size() != 0 && due[0] <= $realtime) begin
            void'(due.pop_front());
            compare(labels.pop_front(), word_t'(wanted.pop_front()));
        end
    end

    task automatic expect_word(input string name, input realtime start, input word_t expected);
        expect_at(name, start, 139.5, expected);
    endtask

    // STIMULUS
    // THERM changes 1 ns after the CLK rise and STROBED drops just after the
    // fall, as the shaper and samplers drive them. An unstrobed period leaves
    // THERM as it was.
    task automatic period(input logic strobe, input logic [TAPS-1:0] pattern, output realtime start);
        @(posedge clk);
        start = $realtime;
        #1;
        if (strobe) therm = pattern;
        strobed = strobe;
        @(negedge clk);
        #0.5;
        strobed = 1'b0;
    endtask

    task automatic hit(input string name, input logic [TAPS-1:0] toa, input logic [TAPS-1:0] cal1,
                       input logic [TAPS-1:0] cal2, input logic cal1_strobed, input logic cal2_strobed,
                       input word_t expected);
        realtime start;
        realtime unused;
        period(1'b1, toa, start);
        expect_word(name, start, expected);
        period(cal1_strobed, cal1, unused);
        period(cal2_strobed, cal2, unused);
    endtask

    task automatic idle(input int periods);
        repeat (periods) @(posedge clk);
    endtask

    logic [TAPS-1:0] bubbled_toa;
    logic [TAPS-1:0] bubbled_cal1;
    logic [TAPS-1:0] bubbled_cal2;
    logic [TAPS-1:0] cold_tap;
    logic [TAPS-1:0] last_tap;
    realtime start;
    realtime unused;
    int clocks_before;

    initial begin
        #30 rst_n = 1'b1;

        // Clean thermometers, and a TOA_PS that ends in exactly one half
        hit("clean", thermometer(40), thermometer(20), thermometer(50), 1, 1, word(56, 20, 50, 177, 1, 0));
        idle(3);
        hit("half", thermometer(11), thermometer(10), thermometer(60), 1, 1, word(85, 10, 60, 1188, 1, 0));
        idle(3);

        // Bubbles
        bubbled_toa = thermometer(50);
        bubbled_toa[45] = 1'b0;
        bubbled_toa[60] = 1'b1;
        bubbled_cal1 = thermometer(28);
        bubbled_cal1[12] = 1'b0;
        bubbled_cal2 = thermometer(58);
        bubbled_cal2[70] = 1'b1;
        hit("bubble", bubbled_toa, bubbled_cal1, bubbled_cal2, 1, 1, word(46, 28, 58, 73, 1, 0));
        idle(3);

        // Overflow, then a hit in the very next period
        period(1'b1, {TAPS{1'b1}}, start);
        expect_word("overflow", start, word(0, 0, 0, 0, 0, 1));
        hit("after overflow", thermometer(27), thermometer(20), thermometer(35), 1, 1, word(69, 20, 35, 490, 1, 0));
        idle(3);

        // Limits of CAL2 - CAL1
        hit("difference 14", thermometer(27), thermometer(20), thermometer(34), 1, 1, word(69, 20, 34, 0, 0, 0));
        idle(3);
        hit("difference 85", thermometer(60), thermometer(5), thermometer(90), 1, 1, word(36, 5, 90, 208, 1, 0));
        idle(3);
        hit("difference 86", thermometer(60), thermometer(5), thermometer(91), 1, 1, word(36, 5, 91, 0, 0, 0));
        idle(3);

        // CAL periods without a strobe keep the previous thermometer
        hit("CAL1 not strobed", thermometer(40), thermometer(20), thermometer(50), 0, 1, word(56, 40, 50, 0, 0, 0));
        idle(3);
        hit("CAL2 not strobed", thermometer(40), thermometer(20), thermometer(50), 1, 0, word(56, 20, 20, 0, 0, 0));
        idle(3);

        // CAL thermometers out of the line
        cold_tap = thermometer(20);
        cold_tap[0] = 1'b0;
        hit("CAL1 first tap low", thermometer(40), cold_tap, thermometer(50), 1, 1, word(56, 20, 50, 0, 0, 0));
        idle(3);
        last_tap = thermometer(50);
        last_tap[TAPS-1] = 1'b1;
        hit("CAL2 last tap high", thermometer(40), thermometer(20), last_tap, 1, 1, word(56, 20, 50, 0, 0, 0));
        idle(3);

        // Leads before the window
        hit("just below zero", thermometer(44), thermometer(20), thermometer(50), 1, 1, word(52, 20, 50, 0, 1, 0));
        idle(3);
        hit("far below zero", thermometer(47), thermometer(20), thermometer(50), 1, 1, word(49, 20, 50, 0, 0, 1));
        idle(3);
        hit("saturated", thermometer(0), thermometer(80), thermometer(95), 1, 1, word(96, 80, 95, 4095, 1, 0));
        idle(3);

        // Reset while the divider runs
        period(1'b1, thermometer(40), start);
        period(1'b1, thermometer(20), unused);
        period(1'b1, thermometer(50), unused);
        #(start + 100.0 - $realtime) rst_n = 1'b0;
        #5 rst_n = 1'b1;
        expect_word("reset in division", start, word(0, 0, 0, 0, 0, 0));
        idle(4);

        // Two hits 75 ns apart
        period(1'b1, thermometer(40), start);
        expect_word("first of two", start, word(56, 20, 50, 177, 1, 0));
        expect_at("first held", start, 163.5, word(56, 20, 50, 177, 0, 0));
        period(1'b1, thermometer(20), unused);
        period(1'b1, thermometer(50), unused);
        hit("second of two", thermometer(10), thermometer(30), thermometer(60), 1, 1, word(86, 30, 60, 2260, 1, 0));
        idle(4);

        // Idle periods get no encoder clock
        clocks_before = gated_clocks;
        idle(10);
        checks++;
        if (gated_clocks != clocks_before) begin
            failures++;
            $display("MISMATCH %0d encoder clocks in 10 idle periods", gated_clocks - clocks_before);
        end
        checks++;
        if (valid !== 1'b1) begin
            failures++;
            $display("MISMATCH VALID not held while idle");
        end

        checks++;
        if (valid_edges != 9 || overflow_edges != 2) begin
            failures++;
            $display("MISMATCH %0d VALID and %0d OVERFLOW rising edges, expected 9 and 2", valid_edges, overflow_edges);
        end

        checks++;
        if (due.size() != 0) begin
            failures++;
            $display("MISMATCH %0d checks never taken", due.size());
        end

        if (failures != 0) $fatal(1, "ENCODER BENCH FAIL %0d of %0d checks", failures, checks);
        $display("ENCODER BENCH PASS %0d checks", checks);
        $finish;
    end

endmodule
