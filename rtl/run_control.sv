// Run control for the hipstrobe TDC, with its reset synchroniser, mode sequencer and encoder clock gate.

module run_control (
    input  logic clk,
    input  logic rst_n,
    input  logic ready,
    input  logic strobed,
    input  logic therm_last,
    output logic cal1,
    output logic cal2,
    output logic shaper_rst_n,
    output logic enc_clk,
    output logic mode_set
);

    logic arst_n;
    logic clk_n;
    logic sync_clk;
    logic released;     // second synchroniser flop, frees the sequencer
    logic advance;      // mode changes at the coming CLK fall
    logic target_gate;
    logic target_cal1;  // mode that the coming CLK fall brings
    logic target_cal2;
    logic cal1_done;
    logic cal2_done;

    assign arst_n = rst_n & ready;

    sky130_fd_sc_hd__clkinv_1 clock_inverter (
        .A(clk),
        .Y(clk_n)
    );

    // RESET SYNCHRONISER
    // Once released, the synchroniser gets no clock. A plain NOR gates it
    // without glitches because released only changes just after a CLK fall,
    // while clk_n holds the NOR output low. A reset may glitch it, but both
    // flops are then held in reset. A second latch gate here would cost about
    // 26 fJ a period, its clock energy in the tt Liberty.
    sky130_fd_sc_hd__nor2_1 sync_gate (
        .A(clk_n),
        .B(released),
        .Y(sync_clk)
    );

    always_ff @(posedge sync_clk or negedge arst_n)
        if (!arst_n) shaper_rst_n <= 1'b0;
        else         shaper_rst_n <= 1'b1;

    always_ff @(negedge sync_clk or negedge arst_n)
        if (!arst_n) released <= 1'b0;
        else         released <= shaper_rst_n;

    // MODE SEQUENCER
    // The gate latch is open while CLK is high, so it takes STROBED and
    // THERM_LAST as they stand at the CLK fall.
    assign advance = released & (cal1 | cal2 | (strobed & ~therm_last));

    sky130_fd_sc_hd__dlclkp_1 mode_gate (
        .CLK(clk_n),
        .GATE(advance),
        .GCLK(enc_clk)
    );

    // The flops are clocked only when the mode moves on, so each takes its
    // successor: TOA to CAL1, CAL1 to CAL2 and CAL2 to TOA.
    always_ff @(posedge enc_clk or negedge released)
        if (!released) begin
            cal1 <= 1'b0;
            cal2 <= 1'b0;
        end else begin
            cal1 <= ~(cal1 | cal2);
            cal2 <= cal1;
        end

    // MODE SET
    // The shaper releases its line reset after a CLK fall only once MODE_SET
    // is high. The target latches take the successor while CLK is high in a
    // period that advances, so MODE_SET falls well before the fall and rises
    // once both mode flops hold the new mode. Neither state between CAL1 and
    // CAL2 (TOA or both high) equals the target. Idle periods clock nothing,
    // and the targets then hold TOA from the last advance or the reset.
    sky130_fd_sc_hd__and2_1 target_clock (
        .A(clk),
        .B(advance),
        .X(target_gate)
    );

    sky130_fd_sc_hd__dlrtp_1 target_latch1 (
        .D(~(cal1 | cal2)),
        .GATE(target_gate),
        .RESET_B(released),
        .Q(target_cal1)
    );

    sky130_fd_sc_hd__dlrtp_1 target_latch2 (
        .D(cal1),
        .GATE(target_gate),
        .RESET_B(released),
        .Q(target_cal2)
    );

    // Kit cells, so that synthesis keeps the comparator free of hazards
    sky130_fd_sc_hd__xnor2_1 compare1 (
        .A(cal1),
        .B(target_cal1),
        .Y(cal1_done)
    );

    sky130_fd_sc_hd__xnor2_1 compare2 (
        .A(cal2),
        .B(target_cal2),
        .Y(cal2_done)
    );

    sky130_fd_sc_hd__and2_1 compare (
        .A(cal1_done),
        .B(cal2_done),
        .X(mode_set)
    );

endmodule
