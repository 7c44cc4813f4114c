# the 4-bit array without its pitch

bits = 4

[unit]
size = 4.0
strip = 0.45

[array]
core = 5
max_nets = 10
