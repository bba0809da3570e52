# =============================================================================
# corners_garbled.toml  A specification row with a bound that is no number
# =============================================================================

[[spec]]
name    = "probe_hi"
figure  = "probe.hi_mv"
max     = "twenty"
