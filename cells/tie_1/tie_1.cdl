.subckt tie_1 HI LO VGND VNB VPB VPWR
*.PININFO HI:O LO:O VGND:B VNB:B VPB:B VPWR:B
* each output holds the gate of the device that drives the other
MN LO HI VGND VNB nfet_01v8 w=0.48 l=0.15
MP HI LO VPWR VPB pfet_01v8 w=0.65 l=0.15
.ends tie_1
