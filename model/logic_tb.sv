// Self-checking testbench of the hipstrobe logic around the real-number model, with its reset test.

`timescale 1ps / 1fs

module logic_tb;

    localparam int  TAPS = 96;
    localparam int  SLICES = TAPS / 8;
    localparam real HALF_PERIOD_PS = 12500.0;
    localparam real CAL_PULSE_PS = 781.25;
    localparam real CAL_SPACING_PS = 1562.5;
    localparam real PULSE_WIDTH_PS = 1000.0;
    localparam real WORD_DELAY_PS = 137500.0;    // hit's CLK rise to its word's CLK fall
    localparam real STIMULUS_DELAY_PS = 100.0;   // CLK fall to the next period's set-up
    localparam real CHECK_DELAY_PS = 1000.0;     // CLK fall to the output check
    localparam int  PERIODS_MAX = 20000;         // watchdog
    localparam int  WINDOW_HITS = 60;
    localparam int  LATE_HITS = 30;
    localparam int  NEGATIVE_HITS = 10;
    localparam int  BACK_TO_BACK_HITS = 12;

    localparam int TOA = 0;
    localparam int CAL1 = 1;
    localparam int CAL2 = 2;

    `include "hipstrobe_params.svh"

    logic        pulse = 1'b0;
    logic        clk = 1'b0;
    logic        calclk = 1'b0;
    logic        pd = 1'b1;
    logic        rst_n = 1'b0;
    logic [7:0]  toa_code;
    logic [7:0]  cal1_code;
    logic [7:0]  cal2_code;
    logic [11:0] toa_ps;
    logic        valid;
    logic        overflow;

    hipstrobe_model #(.TAPS(TAPS)) dut (
        .pulse(pulse),
        .clk(clk),
        .calclk(calclk),
        .pd(pd),
        .rst_n(rst_n),
        .toa_code(toa_code),
        .cal1_code(cal1_code),
        .cal2_code(cal2_code),
        .toa_ps(toa_ps),
        .valid(valid),
        .overflow(overflow)
    );

    // CLOCKS
    int  period = 0;                 // counts CLK falls
    bit  skip_first [PERIODS_MAX];   // CALCLK pulses left out, by period
    bit  skip_second [PERIODS_MAX];

    always #(HALF_PERIOD_PS) clk = ~clk;

    always @(negedge clk) begin
        period++;
        if (period == PERIODS_MAX) $fatal(1, "watchdog: the bench ran %0d periods", PERIODS_MAX);
    end

    // CALCLK, less the pulses that a case leaves out. The period count
    // moves at the same CLK fall, so it is read 1 ps later.
    always @(negedge clk) begin : calclk_drive
        int this_period;
        #1 this_period = period;
        #(HALF_PERIOD_PS - 2.0 * CAL_SPACING_PS - 1.0);
        if (!skip_first[this_period]) calclk = 1'b1;
        #(CAL_PULSE_PS) calclk = 1'b0;
        #(CAL_SPACING_PS - CAL_PULSE_PS);
        if (!skip_second[this_period]) calclk = 1'b1;
        #(CAL_PULSE_PS) calclk = 1'b0;
    end

    // EDGES OF THE PERIOD
    real fall_ps = 0.0;
    real rise_ps = 0.0;
    real pulse_rise_ps;
    bit  pulse_seen = 0;
    int  calclk_edges = 0;
    real calclk_edge_ps [8];
    bit  calclk_edge_rise [8];

    always @(posedge clk) rise_ps = $realtime;

    always @(posedge pulse)
        if (clk === 1'b0 && !pulse_seen && $realtime > fall_ps + STIMULUS_DELAY_PS / 2) begin
            pulse_seen = 1;
            pulse_rise_ps = $realtime;
        end

    always @(calclk)
        if (calclk_edges < 8) begin
            calclk_edge_ps[calclk_edges] = $realtime;
            calclk_edge_rise[calclk_edges] = calclk;
            calclk_edges++;
        end

    // REFERENCE ARITHMETIC
    real clock_ps [SLICES];

    function automatic real toa_strobe_at(input real lead, input int slice);
        int row;
        if (lead <= strobe_lead_ps[0]) return toa_strobe_ps[0][slice];
        for (row = 1; row < strobe_rows; row++)
            if (lead < strobe_lead_ps[row])
                return toa_strobe_ps[row - 1][slice] + (toa_strobe_ps[row][slice] - toa_strobe_ps[row - 1][slice]) *
                       (lead - strobe_lead_ps[row - 1]) / (strobe_lead_ps[row] - strobe_lead_ps[row - 1]);
        return toa_strobe_ps[strobe_rows - 1][slice];
    endfunction

    // Sampler k has passed when its slice's clock comes at or after the
    // launch plus its threshold and offset.
    function automatic logic [TAPS-1:0] line_thermometer(input real launch);
        logic [TAPS-1:0] therm;
        for (int k = 0; k < TAPS; k++)
            therm[k] = clock_ps[k / 8] - launch >= threshold_ps[k] + offset_ps[k];
        return therm;
    endfunction

    // Majority of each tap and its two neighbours, the line input below tap 0
    // passed and nothing above the last tap
    function automatic int taps_passed(input logic [TAPS-1:0] therm);
        int count;
        logic below;
        logic above;
        count = 0;
        for (int k = 0; k < TAPS; k++) begin
            below = k == 0 ? 1'b1 : therm[k - 1];
            above = k == TAPS - 1 ? 1'b0 : therm[k + 1];
            count += (below & therm[k]) | (therm[k] & above) | (below & above);
        end
        return count;
    endfunction

    // REFERENCE SEQUENCE
    int              mode = TOA;
    bit              armed = 0;
    bit              shaper_up = 0;
    bit              ready = 0;
    int              wake_count = 0;
    logic [TAPS-1:0] held = '0;
    bit              strobed;
    real             hit_rise_ps;
    logic [TAPS-1:0] toa_therm;
    logic [TAPS-1:0] cal1_therm;
    bit              cal1_strobed;
    string           hit_case;
    string           case_name = "startup";
    string           pulse_case;

    // Words still to come, in order
    real   word_due_ps [$];
    int    word_toa_code [$];
    int    word_cal1_code [$];
    int    word_cal2_code [$];
    int    word_toa_ps [$];
    bit    word_valid [$];
    bit    word_overflow [$];
    string word_case [$];
    real   word_lead_ps [$];

    task push_word(input int toa, input int cal1, input int cal2, input int picoseconds, input bit good,
                   input bit late);
        word_due_ps.push_back(hit_rise_ps + WORD_DELAY_PS);
        word_toa_code.push_back(toa);
        word_cal1_code.push_back(cal1);
        word_cal2_code.push_back(cal2);
        word_toa_ps.push_back(picoseconds);
        word_valid.push_back(good);
        word_overflow.push_back(late);
        word_case.push_back(hit_case);
        word_lead_ps.push_back(hit_rise_ps - pulse_rise_ps);
    endtask

    task drop_words();
        word_due_ps.delete();
        word_toa_code.delete();
        word_cal1_code.delete();
        word_cal2_code.delete();
        word_toa_ps.delete();
        word_valid.delete();
        word_overflow.delete();
        word_case.delete();
        word_lead_ps.delete();
    endtask

    // TOA_PS and the flags from the three thermometers
    task finish_word(input logic [TAPS-1:0] cal2_therm, input bit cal2_strobed);
        int  toa_taps;
        int  cal1;
        int  cal2;
        int  difference;
        bit  calibrated;
        real bin_ps;
        real exact_ps;
        int  rounded;

        toa_taps = taps_passed(toa_therm);
        cal1 = taps_passed(cal1_therm);
        cal2 = taps_passed(cal2_therm);
        difference = cal2 - cal1;
        calibrated = cal1_strobed && cal2_strobed && cal1_therm[0] && !cal1_therm[TAPS-1] &&
                     cal2_therm[0] && !cal2_therm[TAPS-1] && difference >= 15 && difference <= 85;

        if (!calibrated) begin
            push_word(TAPS - toa_taps, cal1, cal2, 0, 0, 0);
        end else begin
            bin_ps = 1562.5 / difference;
            exact_ps = 1218.75 - (toa_taps - cal1) * bin_ps;
            rounded = $floor(exact_ps + 0.5);
            // The margin of two bins is held against TOA_PS before its rounding
            // down, as the encoder's numerator is.
            if (exact_ps + 0.5 < -2.0 * bin_ps)
                push_word(TAPS - toa_taps, cal1, cal2, 0, 0, 1);
            else
                push_word(TAPS - toa_taps, cal1, cal2, rounded < 0 ? 0 : rounded > 4095 ? 4095 : rounded, 1, 0);
        end
    endtask

    // End of a period, at its CLK fall
    always @(negedge clk) begin : reference
        bit  launched;
        bit  second;
        real launch_ps;

        // The period's strobe and thermometer
        strobed = 0;
        launched = 0;
        second = 0;
        if (armed && mode == TOA && pulse_seen && pulse_rise_ps < rise_ps) begin
            for (int j = 0; j < SLICES; j++) clock_ps[j] = rise_ps + toa_strobe_at(rise_ps - pulse_rise_ps, j);
            held = line_thermometer(pulse_rise_ps + toa_launch_ps);
            strobed = 1;
        end
        if (armed && mode != TOA)
            for (int edge_index = 0; edge_index < calclk_edges; edge_index++)
                if (calclk_edge_rise[edge_index]) begin
                    if (!launched) begin
                        launched = 1;
                        launch_ps = calclk_edge_ps[edge_index] + cal_launch_ps;
                    end else begin
                        second = 1;
                    end
                end else if (!strobed && ((mode == CAL1 && launched && !second) || (mode == CAL2 && second))) begin
                    for (int j = 0; j < SLICES; j++)
                        clock_ps[j] = calclk_edge_ps[edge_index] + (mode == CAL1 ? cal1_strobe_ps[j] : cal2_strobe_ps[j]);
                    held = line_thermometer(launch_ps);
                    strobed = 1;
                end

        // What the encoder takes at this fall
        if (shaper_up)
            case (mode)
                TOA:
                    if (strobed) begin
                        hit_rise_ps = rise_ps;
                        hit_case = pulse_case;
                        toa_therm = held;
                        if (held[TAPS-1]) begin
                            push_word(0, 0, 0, 0, 0, 1);
                        end else begin
                            mode = CAL1;
                        end
                    end
                CAL1: begin
                    cal1_therm = held;
                    cal1_strobed = strobed;
                    mode = CAL2;
                end
                CAL2: begin
                    finish_word(held, strobed);
                    mode = TOA;
                end
            endcase

        // The new period
        fall_ps = $realtime;
        armed = shaper_up;
        pulse_seen = 0;
        calclk_edges = 0;
    end

    // Reset and power-down drop everything under way
    always @(rst_n or pd or ready)
        if (rst_n !== 1'b1 || pd !== 1'b0 || !ready) begin
            mode = TOA;
            shaper_up = 0;
            armed = 0;
            drop_words();
            if (pd !== 1'b0) held = '0;
        end

    // The shaper's reset is released by the first CLK rise after RST_N and READY
    always @(posedge clk)
        if (rst_n === 1'b1 && pd === 1'b0 && ready) shaper_up = 1;

    // Each change of PD starts a new wake-up, and only the latest may raise READY.
    int wake_token;

    always @(pd) begin
        wake_count++;
        ready = 0;
        if (pd === 1'b0) wake_token <= #(ready_ns * 1000.0) wake_count;
    end

    always @(wake_token)
        if (wake_token == wake_count && pd === 1'b0) ready = 1;

    // CHECKS
    int    failures = 0;
    int    unknown_outputs = 0;
    int    words_checked = 0;
    int    bubble_hits = 0;
    bit    previous_valid = 0;
    bit    previous_overflow = 0;
    string case_names [$];
    int    case_failures [$];
    int    case_words [$];
    int    case_words_expected [$];

    task fail(input string name, input string message);
        failures++;
        foreach (case_names[i])
            if (case_names[i] == name) case_failures[i]++;
        $display("FAIL %s at %0.3f ns: %s", name, $realtime / 1000.0, message);
    endtask

    task count_word(input string name);
        words_checked++;
        foreach (case_names[i])
            if (case_names[i] == name) case_words[i]++;
    endtask

    always @(negedge clk) begin : check
        string message;
        #(CHECK_DELAY_PS);
        if (rst_n !== 1'b1 || pd !== 1'b0 || !ready) begin
            if ({toa_code, cal1_code, cal2_code, toa_ps, valid, overflow} !== '0)
                fail(case_name, "outputs not all low in reset or power-down");
        end else if (word_due_ps.size() > 0 && word_due_ps[0] < $realtime) begin
            if (word_due_ps[0] < fall_ps - 1.0)
                fail(word_case[0], "a word came late or not at all");
            else begin
                count_word(word_case[0]);
                if (toa_code !== word_toa_code[0] || cal1_code !== word_cal1_code[0] ||
                    cal2_code !== word_cal2_code[0] || toa_ps !== word_toa_ps[0] ||
                    valid !== word_valid[0] || overflow !== word_overflow[0]) begin
                    $sformat(message, "lead %0.3f ps: got %0d %0d %0d %0d %b %b, expected %0d %0d %0d %0d %b %b",
                             word_lead_ps[0], toa_code, cal1_code, cal2_code, toa_ps, valid, overflow,
                             word_toa_code[0], word_cal1_code[0], word_cal2_code[0], word_toa_ps[0],
                             word_valid[0], word_overflow[0]);
                    fail(word_case[0], message);
                end
            end
            void'(word_due_ps.pop_front());
            void'(word_toa_code.pop_front());
            void'(word_cal1_code.pop_front());
            void'(word_cal2_code.pop_front());
            void'(word_toa_ps.pop_front());
            void'(word_valid.pop_front());
            void'(word_overflow.pop_front());
            void'(word_case.pop_front());
            void'(word_lead_ps.pop_front());
        end else if ((valid === 1'b1 && !previous_valid) || (overflow === 1'b1 && !previous_overflow)) begin
            fail(case_name, "VALID or OVERFLOW rose with no word due");
        end
        previous_valid = valid === 1'b1;
        previous_overflow = overflow === 1'b1;
    end

    // Reset test: every output must be known
    task check_known(input string where);
        if ($isunknown(toa_code))  begin unknown_outputs++; $display("UNKNOWN TOA_CODE %s", where); end
        if ($isunknown(cal1_code)) begin unknown_outputs++; $display("UNKNOWN CAL1_CODE %s", where); end
        if ($isunknown(cal2_code)) begin unknown_outputs++; $display("UNKNOWN CAL2_CODE %s", where); end
        if ($isunknown(toa_ps))    begin unknown_outputs++; $display("UNKNOWN TOA_PS %s", where); end
        if ($isunknown(valid))     begin unknown_outputs++; $display("UNKNOWN VALID %s", where); end
        if ($isunknown(overflow))  begin unknown_outputs++; $display("UNKNOWN OVERFLOW %s", where); end
    endtask

    // STIMULUS
    task start_case(input string name, input int words_expected);
        case_name = name;
        case_names.push_back(name);
        case_failures.push_back(0);
        case_words.push_back(0);
        case_words_expected.push_back(words_expected);
    endtask

    // Returns just after the CLK fall of the next TOA period that can launch
    task next_toa_period();
        do begin
            @(negedge clk);
            #(STIMULUS_DELAY_PS);
        end while (mode != TOA || !armed);
    endtask

    task hit(input real lead, input real width);
        next_toa_period();
        pulse_case = case_name;
        #(fall_ps + HALF_PERIOD_PS - lead - $realtime) pulse = 1'b1;
        #(width) pulse = 1'b0;
    endtask

    // CALCLK pulses left out in the CAL1 and CAL2 periods after the hit
    task hit_with_calclk(input real lead, input bit cal1_first, input bit cal1_second, input bit cal2_first,
                         input bit cal2_second);
        next_toa_period();
        skip_first[period + 1] = cal1_first;
        skip_second[period + 1] = cal1_second;
        skip_first[period + 2] = cal2_first;
        skip_second[period + 2] = cal2_second;
        pulse_case = case_name;
        #(fall_ps + HALF_PERIOD_PS - lead - $realtime) pulse = 1'b1;
        #(PULSE_WIDTH_PS) pulse = 1'b0;
    endtask

    // Waits for every word under way, since a reset drops them
    task drain();
        settle(2);
        while (mode != TOA || word_due_ps.size() > 0) @(negedge clk);
        settle(2);
    endtask

    task settle(input int periods);
        repeat (periods) @(negedge clk);
        #(STIMULUS_DELAY_PS);
    endtask

    int seed = 1789;

    function real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
    endfunction

    // TOA elapsed time at sampler k's slice for a hit at this lead, launch to clock
    function automatic real toa_elapsed(input real lead, input int k);
        return lead + toa_strobe_at(lead, k / 8) - toa_launch_ps;
    endfunction

    // Lead at which sampler k's own time is reached, by bisection
    function automatic real lead_for(input int k);
        real low;
        real high;
        real middle;
        low = -HALF_PERIOD_PS;
        high = HALF_PERIOD_PS;
        repeat (60) begin
            middle = (low + high) / 2.0;
            if (toa_elapsed(middle, k) >= threshold_ps[k] + offset_ps[k]) high = middle;
            else low = middle;
        end
        return high;
    endfunction

    initial begin : stimulus
        string params_path;
        int    bubble_hits_min;
        real   leads [$];
        real   earlier;
        real   later;

        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "no +params=FILE given");
        if (!$value$plusargs("bubble_hits_min=%d", bubble_hits_min)) bubble_hits_min = 0;
        read_params(params_path);

        // Power-up, then reset
        start_case("startup", 0);
        settle(2);
        pd = 1'b0;
        settle(3);
        check_known("after PD release, RST_N low");
        rst_n = 1'b1;
        settle(3);
        check_known("after RST_N release");

        // Hits inside the window
        start_case("window", WINDOW_HITS + 3);
        repeat (WINDOW_HITS) hit(uniform(1.0, 2000.0), PULSE_WIDTH_PS);
        hit(2000.0, PULSE_WIDTH_PS);
        hit(1000.0, PULSE_WIDTH_PS);
        hit(100.0, PULSE_WIDTH_PS);

        // Hits before the window and after T
        start_case("outside", LATE_HITS);
        repeat (LATE_HITS) hit(uniform(2000.0, 12000.0), PULSE_WIDTH_PS);
        repeat (NEGATIVE_HITS) hit(uniform(-11000.0, 0.0), PULSE_WIDTH_PS);

        // Hits where a sampler passes before the one below it
        leads.delete();
        for (int k = 1; k < TAPS; k++) begin
            earlier = lead_for(k);
            later = lead_for(k - 1);
            if (earlier < later && earlier > 0.0) begin
                leads.push_back(earlier + 0.25 * (later - earlier));
                leads.push_back(earlier + 0.5 * (later - earlier));
                leads.push_back(earlier + 0.75 * (later - earlier));
            end
        end
        start_case("bubbles", leads.size());
        foreach (leads[i]) begin
            hit(leads[i], PULSE_WIDTH_PS);
            bubble_hits++;
        end
        $display("bubble hits: %0d", bubble_hits);
        if (bubble_hits < bubble_hits_min) fail("bubbles", "fewer bubble hits than asked for");

        // Overflow hit, every tap passed, then a hit at once
        start_case("overflow_then_hit", 5);
        hit(lead_for(TAPS - 1) + 200.0, PULSE_WIDTH_PS);
        hit(1500.0, PULSE_WIDTH_PS);
        hit(lead_for(TAPS - 1) + 500.0, PULSE_WIDTH_PS);
        hit(lead_for(TAPS - 1) + 900.0, PULSE_WIDTH_PS);
        hit(700.0, PULSE_WIDTH_PS);

        // Hits 75 ns apart
        start_case("back_to_back", BACK_TO_BACK_HITS);
        repeat (BACK_TO_BACK_HITS) hit(uniform(1.0, 2000.0), PULSE_WIDTH_PS);

        // CALCLK pulses missing
        start_case("calclk_missing_cal1", 2);
        hit_with_calclk(1200.0, 1, 1, 0, 0);
        hit(800.0, PULSE_WIDTH_PS);
        start_case("calclk_missing_cal2", 2);
        hit_with_calclk(1200.0, 0, 0, 1, 1);
        hit(800.0, PULSE_WIDTH_PS);
        start_case("calclk_first_missing_cal1", 2);
        hit_with_calclk(1200.0, 1, 0, 0, 0);
        hit(800.0, PULSE_WIDTH_PS);
        start_case("calclk_first_missing_cal2", 2);
        hit_with_calclk(1200.0, 0, 0, 1, 0);
        hit(800.0, PULSE_WIDTH_PS);

        // PULSE held high across six CLK falls
        start_case("pulse_held", 2);
        hit(900.0, 6.0 * 2.0 * HALF_PERIOD_PS + 5000.0);
        hit(1900.0, PULSE_WIDTH_PS);

        // RST_N low in CAL1
        drain();
        start_case("reset_in_calibration", 1);
        hit(1300.0, PULSE_WIDTH_PS);
        settle(1);
        #(5000.0) rst_n = 1'b0;
        #(20000.0) rst_n = 1'b1;
        settle(3);
        check_known("after RST_N release in a calibration");
        hit(600.0, PULSE_WIDTH_PS);

        // PD high in CAL2
        drain();
        start_case("powerdown_in_calibration", 1);
        hit(1700.0, PULSE_WIDTH_PS);
        settle(2);
        #(5000.0) pd = 1'b1;
        #(50000.0) pd = 1'b0;
        #(ready_ns * 1000.0);
        settle(3);
        check_known("after PD release in a calibration");
        hit(400.0, PULSE_WIDTH_PS);

        drain();

        // SUMMARY
        foreach (case_names[i]) begin
            if (case_words[i] != case_words_expected[i])
                fail(case_names[i], $sformatf("%0d words checked against %0d hits that should give one",
                                              case_words[i], case_words_expected[i]));
            $display("case %s: words %0d, failures %0d", case_names[i], case_words[i], case_failures[i]);
            if (case_failures[i] > 0) $display("miss: %s", case_names[i]);
        end
        $display("words = %0d", words_checked);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("logic_tb finished");
        $finish;
    end

endmodule
