[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "slow"
vdd = 3.0
temp = 125
res = "high"
cap = "high"
