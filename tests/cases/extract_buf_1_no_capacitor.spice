* buf_1 with transistors only
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VPWR A n1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
X1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
X3 VGND A n1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
