# Conversion tables where the low range has the worse feedthrough and LO swing
bench = "conversion"
step_ps = 100
window_ns = 250

[tables.conversion_high]
rf = [[932e6, 0.010, 0.0]]
ifd = [[44e6, 0.050, 0.0], [888e6, 0.0005, 0.0]]
lod = [[888e6, 0.45, 0.0]]

[tables.conversion_low]
rf = [[932e6, 0.020, 0.7]]
ifd = [[44e6, 0.020, 0.5], [888e6, 0.001, 1.0]]
lod = [[888e6, 0.20, 0.0]]

[expected]
gain_high_db = 13.9794
gain_low_db = 0.0
gain_step_db = 13.9794
lo_feedthrough_dbc = -26.0206
lo_gate_vpp = 0.40
