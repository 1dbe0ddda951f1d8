// Real-number model of the hipstrobe TDC macro around the RTL of its run control and encoder.

`timescale 1ps / 1fs

module hipstrobe_model #(parameter int TAPS = 96) (
    input  logic        pulse,
    input  logic        clk,
    input  logic        calclk,
    input  logic        pd,
    input  logic        rst_n,
    output logic [7:0]  toa_code,
    output logic [7:0]  cal1_code,
    output logic [7:0]  cal2_code,
    output logic [11:0] toa_ps,
    output logic        valid,
    output logic        overflow
);

    localparam int SLICES = TAPS / 8;

    // Run control's flops have zero delay, so its mode has moved well
    // within this time after a CLK fall.
    localparam real MODE_SETTLE_PS = 1.0;

    // THERM changes once a strobe, as the strobe ends. The encoder counts
    // THERM again at every change, and that count dominates the run time.
    localparam real STROBE_WIDTH_PS = 1000.0;

    `include "hipstrobe_params.svh"

    logic loaded = 1'b0;

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE given");
        read_params(path);
        loaded = 1'b1;
    end

    // TOA STROBE LATENCY
    // Linear in lead between the rows of the file, held beyond its first and last rows
    function automatic real toa_strobe_latency(input real lead, input int slice);
        int row;
        real share;

        if (lead <= strobe_lead_ps[0]) return toa_strobe_ps[0][slice];
        if (lead >= strobe_lead_ps[strobe_rows - 1]) return toa_strobe_ps[strobe_rows - 1][slice];

        row = 0;
        while (lead > strobe_lead_ps[row + 1]) row++;
        share = (lead - strobe_lead_ps[row]) / (strobe_lead_ps[row + 1] - strobe_lead_ps[row]);
        return toa_strobe_ps[row][slice] + share * (toa_strobe_ps[row + 1][slice] - toa_strobe_ps[row][slice]);
    endfunction

    // POWER HEADER
    logic ready = 1'b0;
    int   wake_count = 0;
    int   wake_token;

    // Each change of PD starts a new wake-up, and only the latest may raise READY.
    always @(pd or loaded) begin
        wake_count++;
        ready = 1'b0;
        if (loaded && pd === 1'b0) wake_token <= #(ready_ns * 1000.0) wake_count;
    end

    always @(wake_token)
        if (wake_token == wake_count && pd === 1'b0) ready = 1'b1;

    // RUN CONTROL
    logic cal1;
    logic cal2;
    logic shaper_rst_n;
    logic control_clk;
    logic mode_set;
    logic strobed = 1'b0;
    logic [TAPS-1:0] therm = '0;

    run_control control (
        .clk(clk),
        .rst_n(rst_n),
        .ready(ready),
        .strobed(strobed),
        .therm_last(therm[TAPS-1]),
        .cal1(cal1),
        .cal2(cal2),
        .shaper_rst_n(shaper_rst_n),
        .enc_clk(control_clk),
        .mode_set(mode_set)
    );

    // EDGE SHAPER
    logic cal1_period = 1'b0;      // mode latched at the period's CLK fall
    logic cal2_period = 1'b0;
    logic armed = 1'b0;
    logic launched = 1'b0;
    logic second = 1'b0;
    logic strobe_taken = 1'b0;
    real  pulse_rise_ps;
    real  launch_ps;
    real  slice_clock_ps [SLICES];
    int   strobe_count = 0;        // a new count drops every strobe still in flight
    int   slices_done;
    logic [SLICES-1:0] sampler_clock = '0;
    logic [TAPS-1:0]   latched;
    event strobe_sent;

    task automatic clear_shaper();
        armed = 1'b0;
        launched = 1'b0;
        second = 1'b0;
        strobed = 1'b0;
        strobe_count++;
    endtask

    task automatic send_strobe();
        strobe_taken = 1'b1;
        strobe_count++;
        slices_done = 0;
        -> strobe_sent;
    endtask

    always @(negedge shaper_rst_n or posedge pd) clear_shaper();

    always @(posedge pd) therm = '0;

    // New period
    always @(negedge clk) begin
        armed = 1'b0;
        #(MODE_SETTLE_PS);
        strobed = 1'b0;
        cal1_period = cal1;
        cal2_period = cal2;
        launched = 1'b0;
        second = 1'b0;
        strobe_taken = 1'b0;
        armed = shaper_rst_n === 1'b1 && pd === 1'b0;
    end

    // TOA run
    always @(posedge pulse)
        if (armed && !cal1_period && !cal2_period && clk === 1'b0) begin
            armed = 1'b0;
            launched = 1'b1;
            pulse_rise_ps = $realtime;
            launch_ps = pulse_rise_ps + toa_launch_ps;
        end

    // A PULSE rise in the same instant as T counts as after T, so a lead of
    // exactly zero launches nothing whatever the order of events.
    always @(posedge clk)
        if (launched && !cal1_period && !cal2_period && !strobe_taken) begin
            if (pulse_rise_ps < $realtime) begin
                for (int j = 0; j < SLICES; j++)
                    slice_clock_ps[j] = $realtime + toa_strobe_latency($realtime - pulse_rise_ps, j);
                send_strobe();
            end else begin
                launched = 1'b0;
            end
        end

    // CAL runs
    always @(posedge calclk)
        if (cal1_period || cal2_period) begin
            if (armed) begin
                armed = 1'b0;
                launched = 1'b1;
                launch_ps = $realtime + cal_launch_ps;
            end else if (launched) begin
                second = 1'b1;
            end
        end

    always @(negedge calclk)
        if (!strobe_taken && ((cal1_period && launched && !second) || (cal2_period && second))) begin
            for (int j = 0; j < SLICES; j++)
                slice_clock_ps[j] = $realtime + (cal1_period ? cal1_strobe_ps[j] : cal2_strobe_ps[j]);
            send_strobe();
        end

    // LINE AND SAMPLERS
    // Each slice's sampler clock rises at its own time and stays high for
    // STROBE_WIDTH_PS. Sampler k reads the edge as passed when its clock
    // rises at or after the launch plus its threshold time and its own offset.
    for (genvar j = 0; j < SLICES; j++) begin : slice
        int strobe;

        always @(strobe_sent) begin
            strobe = strobe_count;
            #(slice_clock_ps[j] - $realtime);
            if (strobe == strobe_count) begin
                sampler_clock[j] = 1'b1;
                #(STROBE_WIDTH_PS);
                sampler_clock[j] = 1'b0;
            end
            if (strobe == strobe_count) begin
                slices_done++;
                if (slices_done == SLICES) begin
                    therm = latched;
                    strobed = 1'b1;
                end
            end
        end
    end

    for (genvar k = 0; k < TAPS; k++) begin : sampler
        always @(posedge sampler_clock[k / 8])
            latched[k] = slice_clock_ps[k / 8] - launch_ps >= threshold_ps[k] + offset_ps[k];
    end

    // ENCODER
    logic [7:0]  encoder_toa_code;
    logic [7:0]  encoder_cal1_code;
    logic [7:0]  encoder_cal2_code;
    logic [11:0] encoder_toa_ps;
    logic        encoder_valid;
    logic        encoder_overflow;

    tdc_encoder #(.TAPS(TAPS)) encoder (
        .clk(clk),
        .rst_n(rst_n & ready),
        .strobed(strobed),
        .therm(therm),
        .toa_code(encoder_toa_code),
        .cal1_code(encoder_cal1_code),
        .cal2_code(encoder_cal2_code),
        .toa_ps(encoder_toa_ps),
        .valid(encoder_valid),
        .overflow(encoder_overflow)
    );

    // OUTPUT CLAMPS
    assign toa_code  = pd ? '0 : encoder_toa_code;
    assign cal1_code = pd ? '0 : encoder_cal1_code;
    assign cal2_code = pd ? '0 : encoder_cal2_code;
    assign toa_ps    = pd ? '0 : encoder_toa_ps;
    assign valid     = pd ? 1'b0 : encoder_valid;
    assign overflow  = pd ? 1'b0 : encoder_overflow;

endmodule
