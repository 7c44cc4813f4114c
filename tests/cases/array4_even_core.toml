# the 4-bit array with an even core

bits = 4

[unit]
size = 4.0
strip = 0.45

[array]
core = 6
pitch = 6.2
max_nets = 10
