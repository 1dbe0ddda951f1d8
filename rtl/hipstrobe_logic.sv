// The macro's logic block, run control and encoder, as the flow takes it.

module hipstrobe_logic (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        READY,
    input  logic        STROBED,
    input  logic [95:0] THERM,
    output logic        CAL1,
    output logic        CAL2,
    output logic        SHAPER_RSTN,
    output logic        MODE_SET,
    output logic [7:0]  TOA_CODE,
    output logic [7:0]  CAL1_CODE,
    output logic [7:0]  CAL2_CODE,
    output logic [11:0] TOA_PS,
    output logic        VALID,
    output logic        OVERFLOW
);

    logic control_clock;    // run control's gated clock, which no block outside it takes

    run_control control (
        .clk(CLK),
        .rst_n(RST_N),
        .ready(READY),
        .strobed(STROBED),
        .therm_last(THERM[95]),
        .cal1(CAL1),
        .cal2(CAL2),
        .shaper_rst_n(SHAPER_RSTN),
        .enc_clk(control_clock),
        .mode_set(MODE_SET)
    );

    tdc_encoder #(.TAPS(96)) encoder (
        .clk(CLK),
        .rst_n(RST_N & READY),
        .strobed(STROBED),
        .therm(THERM),
        .toa_code(TOA_CODE),
        .cal1_code(CAL1_CODE),
        .cal2_code(CAL2_CODE),
        .toa_ps(TOA_PS),
        .valid(VALID),
        .overflow(OVERFLOW)
    );

endmodule
