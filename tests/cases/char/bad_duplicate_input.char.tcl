input A
input A
output Y {!A}
