// The encoder with the ports that ngspice's d_cosim reads.
`timescale 1ns / 1ps

module encoder_cosim (
    // The Icarus shim passes each port in one 32-bit word and gives a port's first SPICE
    // node its leftmost index. THERM therefore comes in ascending groups of eight
    // (therm0_7[0] is THERM0), and the outputs list their MSB first.
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ready,
    input  logic       strobed,
    input  logic [0:7] therm0_7,
    input  logic [0:7] therm8_15,
    input  logic [0:7] therm16_23,
    input  logic [0:7] therm24_31,
    input  logic [0:7] therm32_39,
    input  logic [0:7] therm40_47,
    input  logic [0:7] therm48_55,
    input  logic [0:7] therm56_63,
    input  logic [0:7] therm64_71,
    input  logic [0:7] therm72_79,
    input  logic [0:7] therm80_87,
    input  logic [0:7] therm88_95,
    output logic [7:0]  toa_code,
    output logic [7:0]  cal1_code,
    output logic [7:0]  cal2_code,
    output logic [11:0] toa_ps,
    output logic        valid,
    output logic        overflow
);

    logic [0:95] therm_in;
    logic [95:0] therm;

    assign therm_in = {therm0_7, therm8_15, therm16_23, therm24_31, therm32_39, therm40_47,
                       therm48_55, therm56_63, therm64_71, therm72_79, therm80_87, therm88_95};

    for (genvar k = 0; k < 96; k++) begin : reorder
        assign therm[k] = therm_in[k];
    end

    tdc_encoder #(.TAPS(96)) encoder (
        .clk(clk),
        .rst_n(rst_n & ready),
        .strobed(strobed),
        .therm(therm),
        .toa_code(toa_code),
        .cal1_code(cal1_code),
        .cal2_code(cal2_code),
        .toa_ps(toa_ps),
        .valid(valid),
        .overflow(overflow)
    );

endmodule
