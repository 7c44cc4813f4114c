[[corner]]
name = "ss_low"
process = "ss"
vdd = 3.0
temp = 125
res = "high"
cap = "low"
