# A range given as one number instead of [least, greatest]
[pu]
w = 0.5
