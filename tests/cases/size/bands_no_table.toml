# Bands written at the top level instead of in [band]
read_snm = 10.0
