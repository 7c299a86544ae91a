# Corners but no vref row.
[[corner]]
name = "tt"
process = "tt"

[[spec]]
name = "tc"
max = 50
unit = "ppm/C"
