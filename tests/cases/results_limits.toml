# ============================================================================
# results_limits.toml      Specification rows of the results-table cases
# ============================================================================

kind = "models"
kit  = "ihp-sg13g2"

[[spec]]
name   = "dco_low"
figure = "dco_tuning.f_min_mhz"
max    = 720
unit   = "MHz"

[[spec]]
name   = "dco_overlap"
figure = "dco_tuning.overlap_pct"
min    = 25
unit   = "%"

[[spec]]
name    = "dco_area"
figure  = "dco.area_um2"
stretch = true
unit    = "um2"

[[spec]]
name   = "lock_time"
figure = "model.lock_us"
max    = 20
unit   = "us"

[[spec]]
name   = "loop_lock"
figure = "loop.lock_ppm"
max    = 100
unit   = "ppm"

[[spec]]
name   = "spur"
figure = "loop.spur_dbc"
max    = -35
unit   = "dBc"

[[spec]]
name   = "power"
figure = "loop.power_mw"
max    = 25
unit   = "mW"
