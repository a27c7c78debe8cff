# Two-tone table where the lower IM3 product (40 MHz) is the larger
bench = "twotone"
step_ps = 100
window_ns = 250

[tables.twotone]
src = [[932e6, 0.02, 0.0], [936e6, 0.02, 0.9]]
ifd = [[44e6, 0.03, 0.0], [48e6, 0.03, 0.5], [40e6, 0.0003, 1.2], [52e6, 0.00003, 0.1]]

# The range marker that the deck writes beside its table
[files]
twotone_range = "high_range = 0"

[expected]
iip3_low_dbm = -10.0
im3_lower_dbm = -10.0
im3_upper_dbm = 0.0
tone_dbm = -30.0
