* supply leakage of fr272__fill_1
xdut vgnd vnb vpb vpwr fr272__fill_1
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
.control
op
let supply_pw = -(i(vvpwr) + i(vvpb)) * v(vpwr) * 1e12
print supply_pw
.endc
.end
