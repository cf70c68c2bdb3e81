.subckt tap_1 VGND VPWR
*.PININFO VGND:B VPWR:B
* the substrate ties to VGND and the nwell to VPWR inside the cell
.ends tap_1
