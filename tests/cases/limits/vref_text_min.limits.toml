# A vref row whose lower edge is text, not a number.
[[corner]]
name = "tt"
process = "tt"

[[spec]]
name = "vref"
min = "180"
max = 220
unit = "mV"
