# the 4-bit array with its columns held to two bit-line nets

bits = 4

[array]
core = 5
pitch = 6.2
max_nets = 2
