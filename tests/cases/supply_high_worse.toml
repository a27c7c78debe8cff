# Supply tables where the high range lets more ripple through
bench = "supply"
step_ps = 100
window_ns = 250

[tables.supply_high]
supply = [[40e6, 0.02, 0.0]]
ifd = [[40e6, 0.002, 0.0]]
offsets = { supply = 1.8 }

[tables.supply_low]
supply = [[40e6, 0.02, 0.0]]
ifd = [[40e6, 0.0002, 0.0]]
offsets = { supply = 1.8 }

[expected]
rejection_db = 20.0
rejection_high_db = 20.0
rejection_low_db = 40.0
