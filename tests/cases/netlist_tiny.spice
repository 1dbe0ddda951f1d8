* tiny mapped to sky130_fd_sc_hd
.subckt tiny CLK D RST_N Q QB VDDV VSS
Xdfrtp_1_1 CLK d_buffered RST_N VSS VSS VDDV VDDV Q sky130_fd_sc_hd__dfrtp_1
Xnand2_1_1 D VDDV VSS VSS VDDV VDDV net8 sky130_fd_sc_hd__nand2_1
Xdata_inverter net8 VSS VSS VDDV VDDV d_buffered sky130_fd_sc_hd__inv_1
Xout_inverter Q VSS VSS VDDV VDDV QB sky130_fd_sc_hd__inv_1
.ends
