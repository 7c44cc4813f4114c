# the 4-bit array with a strip that is no number

bits = 4

[unit]
size = 4.0
strip = "0.45 um"

[array]
core = 5
pitch = 6.2
max_nets = 10
