# Guard bands cut off in the middle of a line
[band]
read_snm = 2
write_trip = 
