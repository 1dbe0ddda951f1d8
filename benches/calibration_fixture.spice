* Shaper and line with their next stages, for the calibration benches

* Each run starts with CLK high (line reset held). CLK falls at 0.5 ns to arm the line and
* rises at T = 6 ns. The mode pins and MODE_SET come from the bench and stay put. CALCLK rises
* at T - 3.125 ns and T - 1.5625 ns and falls 0.78125 ns after each rise. PULSE rises 1.95 ns
* before T until a deck moves it with alter, which keeps the netlist from being expanded again.

* SUPPLY AND SOURCES
VDDV vddv 0 {vdd}
VCLK clk_s 0 pwl(0 {vdd} 0.46n {vdd} 0.54n 0 5.96n 0 6.04n {vdd})
RCLK clk_s clk 500
VCALA cal_s cal_m pulse(0 {vdd} 2.835n 80p 80p 0.70125n 25n)
VCALB cal_m 0 pulse(0 {vdd} 4.3975n 80p 80p 0.70125n 25n)
RCAL cal_s calclk 500
VPULSE pulse_s 0 pwl(0 0 4.01n 0 4.09n {vdd})
RPULSE pulse_s pulse 500
VRST rst_s 0 pwl(0 0 0.21n 0 0.29n {vdd})
RRST rst_s rstn 500
VCAL1 cal1_s 0 0
RCAL1 cal1_s cal1 500
VCAL2 cal2_s 0 0
RCAL2 cal2_s cal2 500
VMODESET mode_set_s 0 {vdd}
RMODESET mode_set_s mode_set 500

* SHAPER AND LINE
XSHP pulse clk calclk cal1 cal2 mode_set rstn launch strobe lrst strobed vddv 0 edge_shaper
XLINE launch strobe lrst
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63
+ q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79
+ q80 q81 q82 q83 q84 q85 q86 q87 q88 q89 q90 q91 q92 q93 q94 q95
+ vddv 0 toa_line

* NEXT STAGES
XLS strobed 0 0 vddv vddv strobed_load sky130_fd_sc_hd__inv_1
CwSTROBED strobed 0 5f
XEL0 q0 q1 q2 q3 q4 q5 q6 q7 vddv 0 encoder_load8
XEL1 q8 q9 q10 q11 q12 q13 q14 q15 vddv 0 encoder_load8
XEL2 q16 q17 q18 q19 q20 q21 q22 q23 vddv 0 encoder_load8
XEL3 q24 q25 q26 q27 q28 q29 q30 q31 vddv 0 encoder_load8
XEL4 q32 q33 q34 q35 q36 q37 q38 q39 vddv 0 encoder_load8
XEL5 q40 q41 q42 q43 q44 q45 q46 q47 vddv 0 encoder_load8
XEL6 q48 q49 q50 q51 q52 q53 q54 q55 vddv 0 encoder_load8
XEL7 q56 q57 q58 q59 q60 q61 q62 q63 vddv 0 encoder_load8
XEL8 q64 q65 q66 q67 q68 q69 q70 q71 vddv 0 encoder_load8
XEL9 q72 q73 q74 q75 q76 q77 q78 q79 vddv 0 encoder_load8
XEL10 q80 q81 q82 q83 q84 q85 q86 q87 vddv 0 encoder_load8
XEL11 q88 q89 q90 q91 q92 q93 q94 q95 vddv 0 encoder_load8
