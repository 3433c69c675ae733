* buf_1 with capacitors only
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
C0 X n1 0.1f
C1 A n1 0.18f
.ends
