# Conversion tables where the high range has the worse feedthrough and LO swing
bench = "conversion"
step_ps = 100
window_ns = 250

[tables.conversion_high]
rf = [[932e6, 0.010, 0.3]]
ifd = [[44e6, 0.050, 1.1], [888e6, 0.002, 0.2], [48e6, 0.030, 0.0]]
lod = [[888e6, 0.30, 0.0]]
offsets = { ifd = 0.015 }

[tables.conversion_low]
rf = [[932e6, 0.010, 2.0]]
ifd = [[44e6, 0.025, -0.4], [888e6, 0.0005, 0.0]]
lod = [[888e6, 0.45, 0.0]]

[expected]
gain_high_db = 13.9794
gain_low_db = 7.9588
gain_step_db = 6.0206
lo_feedthrough_dbc = -27.9588
lo_gate_vpp = 0.60
