input A
input B
input CIN
output COUT {(A&B) | (A&CIN) | (B&CIN)}
output SUM {(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)}
