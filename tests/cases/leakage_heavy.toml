# Yield engine case: a bitline whose unaccessed cells leak N mu_leak = 0.3 I_read, with spreads
# too small to matter. I_read,eff = 0.7 I_read, so each K falls to 0.7 K.
#
# By hand, the window is t0 + T / (0.7 K) = 100 ps + 1000 mV / (0.7 x 5.0 V/ns)
#   = 100 + 285.714 = 385.714 ps.
# Leakage added to I_read in place of subtracted would give 100 + 1000 / 6.5 = 253.846 ps.

[[bank]]
amplifiers = 1
cells = 1
slope0_v_per_ns = 5.0
slope0_sigma_v_per_ns = 1e-6
offset0_ps = 100.0
slope1_v_per_ns = 5.0
slope1_sigma_v_per_ns = 1e-6
offset1_ps = 100.0
threshold0_mv = 1000.0
threshold0_sigma_mv = 1e-3
threshold1_mv = 1000.0
threshold1_sigma_mv = 1e-3
correlation = 0.0
leak_over_iread = 0.3
stage_ps = 30.0
stage_sigma_ps = 0.0
stages_to_wordline = 17

[expect]
window_ps = 385.714
