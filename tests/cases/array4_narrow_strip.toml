# the 4-bit array with the strip 10 nm narrower than drawn, so the array ends 10 nm higher

bits = 4

[unit]
size = 4.0
strip = 0.44

[array]
core = 5
pitch = 6.2
max_nets = 10
