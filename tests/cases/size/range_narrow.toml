# Narrow pull-downs only, which leaves out the committed cell (PD W 0.65 um)
[pd]
w = [0.42, 0.5]
