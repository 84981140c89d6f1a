# A pass-gate length range that reaches past the generator's greatest length
[pg]
l = [0.15, 0.35]
