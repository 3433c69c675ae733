* kit SPICE with buf_1's output and supply swapped
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB X VPWR
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
.ends
