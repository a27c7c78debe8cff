# Noise runs of known content for the noise estimate
# Each entry is a device's output noise power in units of 1e-18 V^2/Hz.
# inoise is the input noise amplitude in units of 1e-9 V/sqrt(Hz). The core's
# instances are those of noise_cells.spice: x3 and x2 are its degeneration.

[operating]
pin_transfer = 0.5
switch_gm_s = 0.01
gate_ohm = 100
reference_ohm = 1

[gain]
rf_peak = 0.01
if_peak = 0.02
lo_gate_peak = 0.4

[runs.signal]
inoise = 0.75
"rrf" = 1.0
"m.xdut.xrf.xmcg1.msky130_fd_pr__nfet_01v8" = 0.5
"m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8" = 0.5
"rnoise_ref" = 0.25

[runs.image]
inoise = 1.0
"rrf" = 1.0
"m.xdut.xgm.xmgm_p1.msky130_fd_pr__nfet_01v8" = 1.0
"r.xdut.xcore.x2.x0.rbody" = 0.5
"rnoise_ref" = 0.5

[runs.lo3_lower]
inoise = 1.0
"rrf" = 1.0
"m.xdut.xrf.xmcg1.msky130_fd_pr__nfet_01v8" = 1.0
"rnoise_ref" = 1.0

[runs.lo3_upper]
inoise = 1.0
"rrf" = 1.0
"m.xdut.xrf.xmcg1.msky130_fd_pr__nfet_01v8" = 1.0
"rnoise_ref" = 1.0

[runs.lo5_lower]
inoise = 1.0
"rrf" = 1.0
"rnoise_ref" = 1.0

[runs.lo5_upper]
inoise = 1.0
"rrf" = 1.0
"rnoise_ref" = 1.0

[runs.lo7_lower]
inoise = 1.0
"rrf" = 1.0
"rnoise_ref" = 1.0

[runs.lo7_upper]
inoise = 1.0
"rrf" = 2.0
"rnoise_ref" = 1.0

[runs.held]
inoise = 1.0
"rnoise_ref" = 1.0
"m.xdut.xcore.x0.msky130_fd_pr__pfet_01v8" = 0.5
"m.xdut.xbuf.xmsf_p.msky130_fd_pr__nfet_01v8" = 0.25
"m.xdut.xgm.xmgm_p1.msky130_fd_pr__nfet_01v8" = 4.0
"m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8" = 2.0

[runs.balanced]
inoise = 1.0
"rnoise_ref" = 1.0
"m.xdut.xlo.xmfollow_p.msky130_fd_pr__nfet_01v8" = 1.0
"m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8" = 2.0
"m.xdut.xcore.x0.msky130_fd_pr__pfet_01v8" = 8.0
"m.xdut.xbuf.xmsf_p.msky130_fd_pr__nfet_01v8" = 3.0
"m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8" = 4.0
