[[corner]]
name = "tt"
process = "tt"
vdd = 3.3 V
temp = 27
