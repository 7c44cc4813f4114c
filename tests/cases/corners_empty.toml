[[spec]]
name = "dnl"
max = 0.5
