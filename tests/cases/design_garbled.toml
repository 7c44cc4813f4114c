bits = 8

[unit
size = 4.0
strip = 0.45
