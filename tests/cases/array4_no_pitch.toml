# the 4-bit array without its pitch

bits = 4

[array]
core = 5
max_nets = 10
