# ============================================================================
# small.limits.toml   corners and specification rows of the report cases
# ============================================================================
kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.14
temp    = 125
res     = "wcs"
cap     = "wcs"

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.26
temp    = -40
res     = "bcs"
cap     = "bcs"

# ----------------------------------------------------------------------------
# Tuning range: nominal band in high mode
# ----------------------------------------------------------------------------
[[spec]]
name   = "band_top"
figure = "osc.fmax_ghz"
min    = 6.56
unit   = "GHz"
about  = "High mode, highest frequency"

# ----------------------------------------------------------------------------
# Jitter, estimated from .noise and the impulse sensitivity function
# ----------------------------------------------------------------------------
[[spec]]
name    = "jitter"
figure  = "model.jitter_high_ps"
max     = 1.5
unit    = "ps"
corners = ["tt"]
about   = "High mode, rms jitter, model estimate"

[[spec]]
name    = "jitter_stretch"
figure  = "model.jitter_high_ps"
max     = 1.0
unit    = "ps"
corners = ["tt"]
stretch = true
about   = "High mode, rms jitter, stretch goal"

# ----------------------------------------------------------------------------
# Standby and start
# ----------------------------------------------------------------------------
[[spec]]
name   = "relock"
figure = "model.relock_us"
max    = 1.5
unit   = "us"
about  = "Time to lock after standby"

[[spec]]
name    = "cold_start"
figure  = "model.cold_start_us"
max     = 5.0
unit    = "us"
stretch = true
about   = "Cold start, stretch goal"
