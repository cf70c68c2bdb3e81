.subckt strap_beside_column A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
MN Y A VGND VNB nfet_01v8 w=0.42 l=0.15
MP Y A VPWR VPB pfet_01v8 w=0.75 l=0.15
.ends strap_beside_column
