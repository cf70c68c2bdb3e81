input A
input B
output X {A^B}
