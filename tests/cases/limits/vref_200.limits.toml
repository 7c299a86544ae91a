# Three corners and a vref row whose lower edge (200 mV) differs from the locked file's.
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "slow"
process = "ss"
hbt = "wcs"

[[corner]]
name = "fast"
process = "ff"
hbt = "bcs"

[[spec]]
name = "vref"
figure = "op.vref_mv"
min = 200
max = 220
unit = "mV"
