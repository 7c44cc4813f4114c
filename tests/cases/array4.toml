# 4-bit array for the layout checker tests: 7 x 7 sites, a ring of dummies around a 5 x 5 core

bits = 4

[unit]
size = 4.0
strip = 0.45

[array]
core = 5
pitch = 6.2
max_nets = 10
