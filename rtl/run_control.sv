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
    logic advance;      // live, taken by the clock gate at the CLK fall
    logic held;         // enc_clk high, so this CLK-low half moves the mode
    logic from_cal1;    // mode before the move, held while enc_clk is high
    logic from_cal2;
    logic cal1_done;
    logic cal2_done;
    logic moved;
    logic still;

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
    // STROBED rises a few gates after the strobe and THERM_LAST only once its
    // sampler has decided, so advance may pulse while CLK is high. Only the
    // gate's own latch, which closes at the CLK fall, takes it.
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
    // While CLK is high MODE_SET is the inverse of advance, so it is low at
    // every CLK fall that moves the mode and high at every other. Its live
    // level does not matter then, since the shaper holds the line reset with
    // CLK. In a CLK-low half that moves the mode, the old mode is held in two
    // latches that close with enc_clk, and MODE_SET rises once both mode pins
    // show its successor. Neither state between CAL1 and CAL2 (TOA or both
    // high) is that successor. The latches are clocked only by enc_clk, so
    // idle periods clock nothing.
    sky130_fd_sc_hd__dlxtn_1 from_latch1 (
        .D(cal1),
        .GATE_N(enc_clk),
        .Q(from_cal1)
    );

    sky130_fd_sc_hd__dlxtn_1 from_latch2 (
        .D(cal2),
        .GATE_N(enc_clk),
        .Q(from_cal2)
    );

    // Kit cells, so that synthesis keeps the comparator free of hazards
    sky130_fd_sc_hd__xnor2_1 compare1 (
        .A(cal1),
        .B(~(from_cal1 | from_cal2)),
        .Y(cal1_done)
    );

    sky130_fd_sc_hd__xnor2_1 compare2 (
        .A(cal2),
        .B(from_cal1),
        .Y(cal2_done)
    );

    sky130_fd_sc_hd__and2_1 compare (
        .A(cal1_done),
        .B(cal2_done),
        .X(moved)
    );

    // A reset while enc_clk is high selects ~advance at once, so MODE_SET
    // does not wait for the next CLK rise.
    sky130_fd_sc_hd__and2_1 hold_select (
        .A(enc_clk),
        .B(released),
        .X(held)
    );

    assign still = ~advance;

    sky130_fd_sc_hd__mux2_1 mode_set_select (
        .A0(still),
        .A1(moved),
        .S(held),
        .X(mode_set)
    );

endmodule
