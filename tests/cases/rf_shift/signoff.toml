# Signoff configuration with limit rows of the tune and edges figures, for the RF shift tests
include = "tests/cases/rf_shift/limits.toml"

# The row with samples runs at tt alone, so this one holds the same figure at every corner
[[spec]]
name = "rejection_corners"
figure = "edges.rejection_db"
min = 15
unit = "dB"
