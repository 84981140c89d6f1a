"""A post script with no lines(folder), which a trial can't measure with."""
print("cell_pa = 1.0")
