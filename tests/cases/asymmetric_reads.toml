# Yield engine case: one amplifier of one cell whose reads differ in K, t0 and T, with spreads
# too small to matter, so that each read fails exactly when K (t - t0) < T.
#
# By hand, each read's window is t0 + T / K:
#   read 0: 100 ps + 1000 mV / 5.0 V/ns = 100 + 200 = 300 ps
#   read 1: 120 ps +  250 mV / 2.5 V/ns = 120 + 100 = 220 ps
# so the window is 300 ps. With T0 and T1 swapped:
#   read 0: 100 ps +  250 mV / 5.0 V/ns = 100 +  50 = 150 ps
#   read 1: 120 ps + 1000 mV / 2.5 V/ns = 120 + 400 = 520 ps
# so the window is 520 ps.

[[bank]]
amplifiers = 1
cells = 1
slope0_v_per_ns = 5.0
slope0_sigma_v_per_ns = 1e-6
offset0_ps = 100.0
slope1_v_per_ns = 2.5
slope1_sigma_v_per_ns = 1e-6
offset1_ps = 120.0
threshold0_mv = 1000.0
threshold0_sigma_mv = 1e-3
threshold1_mv = 250.0
threshold1_sigma_mv = 1e-3
correlation = 0.0
stage_ps = 30.0
stage_sigma_ps = 0.0
stages_to_wordline = 17

[expect]
window_ps = 300.0
swapped_window_ps = 520.0
