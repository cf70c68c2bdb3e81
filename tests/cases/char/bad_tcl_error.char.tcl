input A
outptu Y {!A}
