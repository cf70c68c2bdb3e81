* inverter
.subckt inv_1 A VGND VNB VPB VPWR Y
MN Y A VGND VNB nfet_01v8 w=0.48 l=0.15
MP Y A VPWR VPB pfet_01v8 w=0.75 l=0.15
.ends inv_1
