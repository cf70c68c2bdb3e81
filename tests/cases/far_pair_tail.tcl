# far_pair without its port, with a li1 tail hanging under the left end of the li1 pad, so that
# the pad's bottom edge is also the top of a tile.
set port 0
source [file join [file dirname [info script]] far_pair.tcl]
box 59 150 93 199
paint locali
