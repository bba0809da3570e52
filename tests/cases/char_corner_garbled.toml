# =============================================================================
# char_corner_garbled.toml  A corner whose supply is no number
# =============================================================================

[[corner]]
name    = "tt_025C_0v50"
process = "tt"
vdd     = "0v50"
temp    = 25
