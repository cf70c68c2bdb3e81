output HI {1}
output LO {0}
