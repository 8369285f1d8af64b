# A limit row with neither bound
[[spec]]
name = "band_low"
figure = "tune.f0_min_ghz"
unit = "GHz"
