.subckt mux2_1 A0 A1 S VGND VNB VPB VPWR X
*.PININFO A0:I A1:I S:I VGND:B VNB:B VPB:B VPWR:B X:O
* select inverter
MNS SB S VGND VNB nfet_01v8 w=0.48 l=0.15
MPS SB S VPWR VPB pfet_01v8 w=0.65 l=0.15
* clocked inverter of A0, on while S is low
MN0 N0 A0 VGND VNB nfet_01v8 w=0.48 l=0.15
MN1 M SB N0 VNB nfet_01v8 w=0.48 l=0.15
MP0 P0 A0 VPWR VPB pfet_01v8 w=0.65 l=0.15
MP1 M S P0 VPB pfet_01v8 w=0.65 l=0.15
* clocked inverter of A1, on while S is high
MN2 M S N1 VNB nfet_01v8 w=0.48 l=0.15
MN3 N1 A1 VGND VNB nfet_01v8 w=0.48 l=0.15
MP2 M SB P1 VPB pfet_01v8 w=0.65 l=0.15
MP3 P1 A1 VPWR VPB pfet_01v8 w=0.65 l=0.15
* output inverter
MNX X M VGND VNB nfet_01v8 w=0.48 l=0.15
MPX X M VPWR VPB pfet_01v8 w=0.75 l=0.15
.ends mux2_1
