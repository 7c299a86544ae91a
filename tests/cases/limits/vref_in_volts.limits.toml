# A vref row in volts, where mV is expected.
[[corner]]
name = "tt"
process = "tt"

[[spec]]
name = "vref"
min = 0.18
max = 0.22
unit = "V"
