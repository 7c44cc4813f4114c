# the 4-bit array with the strip 10 nm wider than drawn, so the array ends 10 nm lower

bits = 4

[unit]
size = 4.0
strip = 0.46

[array]
core = 5
pitch = 6.2
max_nets = 10
