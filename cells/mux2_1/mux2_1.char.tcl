input A0
input A1
input S
output X {(A0&!S) | (A1&S)}
