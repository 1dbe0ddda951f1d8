// Code-density testbench of the hipstrobe model, one word a hit from a list of leads.

`timescale 1ps / 1fs

module density_tb;

    localparam int  TAPS = 96;
    localparam real HALF_PERIOD_PS = 12500.0;
    localparam real CAL_PULSE_PS = 781.25;
    localparam real CAL_SPACING_PS = 1562.5;
    localparam real PULSE_WIDTH_PS = 1000.0;
    localparam real WORD_DELAY_PS = 137500.0;   // hit's CLK rise to its word's CLK fall
    localparam real READ_DELAY_PS = 1000.0;     // word's CLK fall to the reading
    localparam real MODE_DELAY_PS = 10.0;       // CLK fall to reading run control's mode
    localparam real LEAD_MIN_PS = -11000.0;     // PULSE must fall before the next CLK fall
    localparam real LEAD_MAX_PS = 12000.0;      // PULSE must rise after its period's CLK fall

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
    always #(HALF_PERIOD_PS) clk = ~clk;

    // Two CALCLK pulses a period, rising 3.125 ns and 1.5625 ns before T
    always @(negedge clk) begin
        #(HALF_PERIOD_PS - 2.0 * CAL_SPACING_PS) calclk = 1'b1;
        #(CAL_PULSE_PS) calclk = 1'b0;
        #(CAL_SPACING_PS - CAL_PULSE_PS) calclk = 1'b1;
        #(CAL_PULSE_PS) calclk = 1'b0;
    end

    // HIT LIST
    string lead_text [$];
    real   lead_ps [$];

    task read_hits(input string path);
        int fd;
        int line_number;
        string line;
        string word;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "%s: cannot open the hit list", path);

        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            split_line(line);
            if (words.size() == 0) continue;
            word = words[0];
            if (word[0] == "#") continue;
            if (words.size() != 1 || !is_number(word))
                $fatal(1, "%s:%0d: a line must hold one lead in ps", path, line_number);
            lead_text.push_back(word);
            lead_ps.push_back(word.atoreal());
            if (lead_ps[$] <= LEAD_MIN_PS || lead_ps[$] >= LEAD_MAX_PS)
                $fatal(1, "%s:%0d: leads must lie between %g and %g ps", path, line_number,
                       LEAD_MIN_PS, LEAD_MAX_PS);
        end
        $fclose(fd);
        if (lead_ps.size() == 0) $fatal(1, "%s: no hits", path);
    endtask

    // HITS
    real  word_due_ps [$];     // word reading time, or below zero when the hit launched nothing
    int   hits_sent = 0;
    real  fall_ps;
    real  clk_rise_ps;
    int   record;

    initial begin
        string params_path;
        string hits_path;
        string record_path;

        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "no +params=FILE given");
        if (!$value$plusargs("hits=%s", hits_path)) $fatal(1, "no +hits=FILE given");
        if (!$value$plusargs("record=%s", record_path)) $fatal(1, "no +record=FILE given");
        read_params(params_path);
        read_hits(hits_path);
        record = $fopen(record_path, "w");
        if (record == 0) $fatal(1, "%s: cannot write the record", record_path);

        // Power-up and reset
        repeat (2) @(negedge clk);
        pd = 1'b0;
        #(ready_ns * 1000.0);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        fall_ps = $realtime;

        for (int i = 0; i < lead_ps.size(); i++) begin
            clk_rise_ps = fall_ps + HALF_PERIOD_PS;

            // PULSE of this period
            #(clk_rise_ps - lead_ps[i] - $realtime) pulse = 1'b1;
            #(PULSE_WIDTH_PS) pulse = 1'b0;
            word_due_ps.push_back(lead_ps[i] > 0 ? clk_rise_ps + WORD_DELAY_PS + READ_DELAY_PS : -1.0);
            hits_sent++;

            // Two periods more when calibrations follow
            @(negedge clk);
            fall_ps = $realtime;
            #(MODE_DELAY_PS);
            if (dut.cal1 === 1'b1) begin
                repeat (2) @(negedge clk);
                fall_ps = $realtime;
            end
        end
    end

    // WORDS
    // Words leave in hit order, 137.5 ns after their hit, so they are read in turn.
    initial begin
        wait (hits_sent > 0);
        for (int i = 0; i < lead_ps.size(); i++) begin
            wait (hits_sent > i);
            if (word_due_ps[i] < 0) begin
                $fdisplay(record, "%s -1 -1 -1 -1 0 0", lead_text[i]);
            end else begin
                #(word_due_ps[i] - $realtime);
                $fdisplay(record, "%s %0d %0d %0d %0d %0d %0d", lead_text[i], toa_code, cal1_code, cal2_code,
                          toa_ps, valid, overflow);
            end
        end
        $fclose(record);
        $finish;
    end

endmodule
