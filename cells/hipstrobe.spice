* hipstrobe macro: header, edge shaper, TOA line and run control on VDDV

.subckt hipstrobe PULSE CLK CALCLK PD RST_N VDD VSS

* BLOCKS
XHDR PD VDD VDDV READY CLAMP VSS power_header
XSHP PULSE CLK CALCLK CAL1 CAL2 MODE_SET SHAPER_RSTN LAUNCH STROBE LRST STROBED VDDV VSS edge_shaper
XLINE LAUNCH STROBE LRST
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15
+ THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31
+ THERM32 THERM33 THERM34 THERM35 THERM36 THERM37 THERM38 THERM39 THERM40 THERM41 THERM42 THERM43 THERM44 THERM45 THERM46 THERM47
+ THERM48 THERM49 THERM50 THERM51 THERM52 THERM53 THERM54 THERM55 THERM56 THERM57 THERM58 THERM59 THERM60 THERM61 THERM62 THERM63
+ THERM64 THERM65 THERM66 THERM67 THERM68 THERM69 THERM70 THERM71 THERM72 THERM73 THERM74 THERM75 THERM76 THERM77 THERM78 THERM79
+ THERM80 THERM81 THERM82 THERM83 THERM84 THERM85 THERM86 THERM87 THERM88 THERM89 THERM90 THERM91 THERM92 THERM93 THERM94 THERM95
+ VDDV VSS toa_line
XRC CLK RST_N READY STROBED THERM95 CAL1 CAL2 SHAPER_RSTN ENC_CLK MODE_SET VDDV VSS run_control
CwSTROBED STROBED VSS 5f

* ENCODER INPUT LOAD
* The encoder is not built yet. Each THERM bit carries its wire and one kit gate input in its place.
XEL0 THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 VDDV VSS encoder_load8
XEL1 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 VDDV VSS encoder_load8
XEL2 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 VDDV VSS encoder_load8
XEL3 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31 VDDV VSS encoder_load8
XEL4 THERM32 THERM33 THERM34 THERM35 THERM36 THERM37 THERM38 THERM39 VDDV VSS encoder_load8
XEL5 THERM40 THERM41 THERM42 THERM43 THERM44 THERM45 THERM46 THERM47 VDDV VSS encoder_load8
XEL6 THERM48 THERM49 THERM50 THERM51 THERM52 THERM53 THERM54 THERM55 VDDV VSS encoder_load8
XEL7 THERM56 THERM57 THERM58 THERM59 THERM60 THERM61 THERM62 THERM63 VDDV VSS encoder_load8
XEL8 THERM64 THERM65 THERM66 THERM67 THERM68 THERM69 THERM70 THERM71 VDDV VSS encoder_load8
XEL9 THERM72 THERM73 THERM74 THERM75 THERM76 THERM77 THERM78 THERM79 VDDV VSS encoder_load8
XEL10 THERM80 THERM81 THERM82 THERM83 THERM84 THERM85 THERM86 THERM87 VDDV VSS encoder_load8
XEL11 THERM88 THERM89 THERM90 THERM91 THERM92 THERM93 THERM94 THERM95 VDDV VSS encoder_load8

.ends hipstrobe

.subckt encoder_load8 D0 D1 D2 D3 D4 D5 D6 D7 VDDV VSS
XI0 D0 VSS VSS VDDV VDDV Y0 sky130_fd_sc_hd__inv_1
XI1 D1 VSS VSS VDDV VDDV Y1 sky130_fd_sc_hd__inv_1
XI2 D2 VSS VSS VDDV VDDV Y2 sky130_fd_sc_hd__inv_1
XI3 D3 VSS VSS VDDV VDDV Y3 sky130_fd_sc_hd__inv_1
XI4 D4 VSS VSS VDDV VDDV Y4 sky130_fd_sc_hd__inv_1
XI5 D5 VSS VSS VDDV VDDV Y5 sky130_fd_sc_hd__inv_1
XI6 D6 VSS VSS VDDV VDDV Y6 sky130_fd_sc_hd__inv_1
XI7 D7 VSS VSS VDDV VDDV Y7 sky130_fd_sc_hd__inv_1
Cw0 D0 VSS 5f
Cw1 D1 VSS 5f
Cw2 D2 VSS 5f
Cw3 D3 VSS 5f
Cw4 D4 VSS 5f
Cw5 D5 VSS 5f
Cw6 D6 VSS 5f
Cw7 D7 VSS 5f
.ends encoder_load8
