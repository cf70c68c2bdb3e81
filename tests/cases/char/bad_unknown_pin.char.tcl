input A
input B
output Y {!(A&C)}
