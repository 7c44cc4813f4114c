# the 4-bit array with its columns held to two bit-line nets

bits = 4

[unit]
size = 4.0
strip = 0.45

[array]
core = 5
pitch = 6.2
max_nets = 2
