# A limit row without its figure
[[spec]]
name = "band_low"
max = 8.0
