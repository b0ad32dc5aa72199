# ============================================================================
#  limits.toml      mismatch rows for the summary tests
# ============================================================================

[[spec]]
name    = "hd2_mismatch"
figure  = "chain.hd2_dbc"
max     = -45
samples = 3

[[spec]]
name    = "amplitude_mismatch"
figure  = "chain.amplitude_mvpp"
min     = 178.9
max     = 219.0
samples = 3
