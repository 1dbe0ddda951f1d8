// Thermometer encoder and TOA conversion to picoseconds for the hipstrobe TDC.

module tdc_encoder #(parameter int TAPS = 96) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            strobed,
    input  logic [TAPS-1:0] therm,
    output logic [7:0]      toa_code,
    output logic [7:0]      cal1_code,
    output logic [7:0]      cal2_code,
    output logic [11:0]     toa_ps,
    output logic            valid,
    output logic            overflow
);

    localparam int WORD_DELAY = 5;                       // CLK falls from the TOA fall to the word
    localparam logic signed [23:0] MARGIN = 24'sd12500;  // two bins, as a numerator

    logic clk_n;
    logic enc_clk;
    logic busy;

    logic [7:0] taps;                  // bubble-corrected count of this fall's thermometer
    logic       take_toa;
    logic       take_overflow;

    // Capture stage
    logic       cal1_next;             // this fall takes CAL1
    logic       cal2_next;             // this fall takes CAL2
    logic [7:0] toa_taps;
    logic [7:0] cal1_taps;
    logic       cal1_good;
    logic [WORD_DELAY-1:0] overflow_pipe;

    // Divider
    logic [1:0]  steps;                // quotient groups still to come
    logic [6:0]  divisor;
    logic [6:0]  remainder;
    logic [11:0] shifter;              // dividend bits in, quotient bits out
    logic [7:0]  word_toa;
    logic [7:0]  word_cal1;
    logic [7:0]  word_cal2;
    logic        word_valid;
    logic        word_clamp;
    logic        word_below;
    logic        word_saturated;

    // Operands at the CAL2 fall
    logic signed [9:0]  difference;
    logic signed [9:0]  lead_taps;
    logic signed [23:0] numerator;
    logic        [21:0] dividend;
    logic               in_range;
    logic               calibrated;

    logic [6:0]  remainder_next;
    logic [11:0] shifter_next;

    // CLOCK GATE
    sky130_fd_sc_hd__clkinv_1 clock_inverter (
        .A(clk),
        .Y(clk_n)
    );

    assign busy = cal1_next | cal2_next | (steps != 2'd0) | (|overflow_pipe);

    sky130_fd_sc_hd__dlclkp_1 encoder_gate (
        .CLK(clk_n),
        .GATE(strobed | busy),
        .GCLK(enc_clk)
    );

    // BUBBLE CORRECTION AND COUNT
    // Each tap takes the majority of itself and its neighbours. The line
    // input counts as passed and the tap beyond the end as not reached.
    function automatic logic [7:0] count_taps(input logic [TAPS-1:0] raw);
        logic [TAPS+1:0] padded;
        logic [7:0] total;
        padded = {1'b0, raw, 1'b1};
        total = '0;
        for (int k = 0; k < TAPS; k++)
            total += 8'((padded[k] & padded[k+1]) | (padded[k+1] & padded[k+2]) | (padded[k] & padded[k+2]));
        return total;
    endfunction

    assign taps = count_taps(therm);
    assign take_toa = strobed & ~cal1_next & ~cal2_next;
    assign take_overflow = take_toa & therm[TAPS-1];

    // OPERANDS
    // TOA_PS = round(1218.75 - (toa_taps - cal1) x 1562.5 / (cal2 - cal1))
    //        = floor((4877 d - 6250 n) / 4d), with n = toa_taps - cal1 and d = cal2 - cal1
    assign difference = $signed({2'b0, taps}) - $signed({2'b0, cal1_taps});
    assign lead_taps = $signed({2'b0, toa_taps}) - $signed({2'b0, cal1_taps});
    assign numerator = 24'(difference) * 24'sd4877 - 24'(lead_taps) * 24'sd6250;
    assign in_range = (difference >= 10'sd15) && (difference <= 10'sd85);
    assign calibrated = in_range & cal1_good & strobed & therm[0] & ~therm[TAPS-1];

    // Dividing floor(numerator / 4) by d gives floor(numerator / 4d).
    assign dividend = numerator[23] ? '0 : numerator[23:2];

    // DIVIDER STEP
    // Restoring division, four quotient bits a CLK fall
    function automatic logic [18:0] divide_step(input logic [6:0] part, input logic [11:0] bits,
                                                input logic [6:0] by);
        logic [7:0] shifted;
        logic [8:0] trial;
        for (int i = 0; i < 4; i++) begin
            shifted = {part, bits[11]};
            trial = {1'b0, shifted} - {2'b0, by};
            bits = {bits[10:0], ~trial[8]};
            part = trial[8] ? shifted[6:0] : trial[6:0];
        end
        return {part, bits};
    endfunction

    assign {remainder_next, shifter_next} = divide_step(remainder, shifter, divisor);

    // SEQUENCE
    always_ff @(posedge enc_clk or negedge rst_n)
        if (!rst_n) begin
            cal1_next <= 1'b0;
            cal2_next <= 1'b0;
            toa_taps <= '0;
            cal1_taps <= '0;
            cal1_good <= 1'b0;
            overflow_pipe <= '0;
        end else begin
            overflow_pipe <= {overflow_pipe[WORD_DELAY-2:0], take_overflow};
            cal1_next <= take_toa & ~therm[TAPS-1];
            cal2_next <= cal1_next;
            if (take_toa) toa_taps <= taps;
            if (cal1_next) begin
                cal1_taps <= taps;
                cal1_good <= strobed & therm[0] & ~therm[TAPS-1];
            end
        end

    always_ff @(posedge enc_clk or negedge rst_n)
        if (!rst_n) begin
            steps <= '0;
            divisor <= '0;
            remainder <= '0;
            shifter <= '0;
            word_toa <= '0;
            word_cal1 <= '0;
            word_cal2 <= '0;
            word_valid <= 1'b0;
            word_clamp <= 1'b0;
            word_below <= 1'b0;
            word_saturated <= 1'b0;
        end else if (cal2_next) begin
            steps <= 2'd3;
            divisor <= difference[6:0];
            remainder <= {1'b0, dividend[17:12]};
            shifter <= dividend[11:0];
            word_toa <= 8'(TAPS) - toa_taps;
            word_cal1 <= cal1_taps;
            word_cal2 <= taps;
            word_valid <= calibrated;
            word_clamp <= numerator[23];
            word_below <= numerator < -MARGIN;
            word_saturated <= dividend[21:12] >= {3'b0, difference[6:0]};
        end else if (steps != 2'd0) begin
            steps <= steps - 2'd1;
            remainder <= remainder_next;
            shifter <= shifter_next;
        end

    // WORD
    always_ff @(posedge enc_clk or negedge rst_n)
        if (!rst_n) begin
            toa_code <= '0;
            cal1_code <= '0;
            cal2_code <= '0;
            toa_ps <= '0;
            valid <= 1'b0;
            overflow <= 1'b0;
        end else if (steps == 2'd1) begin
            toa_code <= word_toa;
            cal1_code <= word_cal1;
            cal2_code <= word_cal2;
            toa_ps <= !word_valid || word_clamp ? 12'd0 : word_saturated ? 12'hfff : shifter_next;
            valid <= word_valid & ~word_below;
            overflow <= word_valid & word_below;
        end else if (overflow_pipe[WORD_DELAY-1]) begin
            toa_code <= '0;
            cal1_code <= '0;
            cal2_code <= '0;
            toa_ps <= '0;
            valid <= 1'b0;
            overflow <= 1'b1;
        end else begin
            valid <= 1'b0;
            overflow <= 1'b0;
        end

endmodule
