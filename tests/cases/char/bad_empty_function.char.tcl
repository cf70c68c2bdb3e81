input A
output Y {}
