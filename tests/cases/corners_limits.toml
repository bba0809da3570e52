# =============================================================================
# corners_limits.toml  Specification rows for the corner runner tests
# =============================================================================

kind = "cells"
kit  = "sky130"

[[spec]]
name    = "probe_hi"
figure  = "probe.hi_mv"
min     = -1
max     = 20

[[spec]]
name    = "probe_low_supply"
figure  = "probe.hi_mv"
max     = 20
at      = {vdd = 0.45}

[[spec]]
name    = "other_row"
figure  = "other.lo_mv"
max     = 20
