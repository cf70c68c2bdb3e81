* inv_1 before the library prefix
.subckt inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.48 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
.ends inv_1
