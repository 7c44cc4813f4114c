# the 4-bit array without the strip under its plates

bits = 4

[unit]
size = 4.0

[array]
core = 5
pitch = 6.2
max_nets = 10
