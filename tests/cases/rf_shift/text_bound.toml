# A limit row whose bound is text
[[spec]]
name = "band_low"
figure = "tune.f0_min_ghz"
max = "8 GHz"
