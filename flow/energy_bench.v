`timescale 1ns / 1ps

module energy_bench;

    reg         CLK = 1'b0;
    reg         RST_N = 1'b0;
    reg         READY = 1'b0;
    reg         STROBED = 1'b0;
    reg  [95:0] THERM = 96'b0;
    wire        CAL1, CAL2, SHAPER_RSTN, MODE_SET, VALID, OVERFLOW;
    wire [7:0]  TOA_CODE, CAL1_CODE, CAL2_CODE;
    wire [11:0] TOA_PS;
    reg         hit;
    reg  [1023:0] vcd;

    hipstrobe_logic dut (
        .CLK(CLK), .RST_N(RST_N), .READY(READY), .STROBED(STROBED), .THERM(THERM),
        .CAL1(CAL1), .CAL2(CAL2), .SHAPER_RSTN(SHAPER_RSTN), .MODE_SET(MODE_SET),
        .TOA_CODE(TOA_CODE), .CAL1_CODE(CAL1_CODE), .CAL2_CODE(CAL2_CODE), .TOA_PS(TOA_PS),
        .VALID(VALID), .OVERFLOW(OVERFLOW)
    );

    // CLK rises at 12.5 ns + k x 25 ns and falls at k x 25 ns
    always #12.5 CLK = ~CLK;

    // A strobe sets THERM to the taps passed and STROBED, and the shaper clears STROBED
    // just after the next CLK fall.
    task strobe(input real at, input integer passed);
        begin
            #(at - $realtime);
            THERM = (96'b1 << passed) - 96'b1;
            STROBED = 1'b1;
            #(25.0 * $ceil(at / 25.0) + 0.5 - $realtime);
            STROBED = 1'b0;
        end
    endtask

    // HIT AT A LEAD OF 1.0 NS
    // Taps passed at tt as the macro bench reads them: 38 in the TOA run (TOA_CODE 58),
    // 35 in CAL1 and 64 in CAL2, which give TOA_PS = 1218.75 - 3 x 1562.5 / 29 = 1057.
    // The hit's CLK rise is at 112.5 ns and its word at the CLK fall 137.5 ns later.
    initial begin
        hit = $test$plusargs("hit");
        if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "no +vcd= given");
        $dumpfile(vcd);
        $dumpvars(0, dut);

        #5 READY = 1'b1;
        #15 RST_N = 1'b1;

        if (hit) begin
            strobe(112.5 + 0.6, 38);
            strobe(112.5 + 25.0 - 2.34 + 0.6, 35);
            strobe(112.5 + 50.0 - 0.78 + 0.6, 64);
        end

        #(325.0 - $realtime);
        if (hit && !(VALID === 1'b1 && OVERFLOW === 1'b0 && TOA_CODE === 8'd58
                     && CAL1_CODE === 8'd35 && CAL2_CODE === 8'd64 && TOA_PS === 12'd1057))
            $fatal(1, "hit word wrong: VALID %b OVERFLOW %b TOA_CODE %0d CAL1_CODE %0d CAL2_CODE %0d TOA_PS %0d",
                   VALID, OVERFLOW, TOA_CODE, CAL1_CODE, CAL2_CODE, TOA_PS);
        if (!hit && VALID !== 1'b0)
            $fatal(1, "VALID %b without a hit", VALID);
        $display("word = %0d %0d %0d %0d valid %b overflow %b", TOA_CODE, CAL1_CODE, CAL2_CODE,
                 TOA_PS, VALID, OVERFLOW);
        $finish;
    end

endmodule
