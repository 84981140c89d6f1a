# A guard band below zero, which would ease the limit
[band]
read_snm = -5.0
