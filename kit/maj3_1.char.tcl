input A
input B
input C
output X {(A&B) | (A&C) | (B&C)}
