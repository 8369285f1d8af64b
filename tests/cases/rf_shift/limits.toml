# Limit rows of the tune and edges figures, for the RF shift tests
kind = "analog"

[[spec]]
name = "band_low"
figure = "tune.f0_min_ghz"
max = 8.0
unit = "GHz"

[[spec]]
name = "band_high"
figure = "tune.f0_max_ghz"
min = 8.0
unit = "GHz"

[[spec]]
name = "rejection"
figure = "edges.rejection_db"
min = 15
unit = "dB"
samples = 30

[[spec]]
name = "current"
figure = "edges.core_current_ma"
max = 8
unit = "mA"
at = {vdd = 1.2}

[[spec]]
name = "gap"
figure = "edges.gap_db"
min = 8.54
max = 10.54
unit = "dB"
stretch = true
corners = ["tt"]
