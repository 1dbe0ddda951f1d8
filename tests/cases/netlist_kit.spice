* Pin orders of three sky130_fd_sc_hd cells as the kit gives them, bodies left out

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB
+ VPWR Q
* dfrtp_1 body
.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
* inv_1 body
.ends

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
* nand2_1 body
.ends
