.subckt li_pair A B VGND VNB VPB VPWR
*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B
.ends li_pair
