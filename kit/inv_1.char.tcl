input A
output Y {!A}
