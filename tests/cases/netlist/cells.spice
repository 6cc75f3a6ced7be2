* two cells of the library's form, with their pins in the .subckt order
.subckt sky130_fd_sc_hd__and2_1 A B VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
