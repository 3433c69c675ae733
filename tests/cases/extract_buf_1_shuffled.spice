* buf_1 of extract_buf_1_good.spice in another write order, as a second Magic run gives it
.subckt sky130_fd_sc_hd__buf_1   A VGND VNB VPB VPWR X
X0 VGND A n1 VNB sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.81 as=0.13 ps=1.56 w=0.52 l=0.15
X1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2.1 as=0.11 ps=1.08 w=0.79
+ l=0.15
X2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.13 pd=1.56 as=0.07 ps=0.81 w=0.52 l=0.15
X3 VPWR A n1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.11 pd=1.08 as=0.2 ps=2.1 w=0.79 l=0.15
C0 VPWR VGND 0
C1 n1 X 0.1f
C2 A n1 0.18f

.ends
