# ============================================================================
# small.toml   configuration of the report cases
# ============================================================================
include = "tests/cases/report/small.limits.toml"

[library]
cells     = ["core", "tile", "cp"]
schematic = "circuits/{cell}.sp"

[[cell]]
name   = "tile"
layout = "build/layout/tile.gds"

[[bench]]
name    = "osc"
command = "true"
cell    = ["core", "tile"]

[[bench]]
name    = "model"
command = "true"
cell    = ["core", "tile", "cp"]

[[bench]]
name = "pump"
deck = "tests/cases/report/pump.sp"

# ----------------------------------------------------------------------------
# Own rows: pump
# ----------------------------------------------------------------------------
[[spec]]
name   = "pump_mismatch"
figure = "pump.mismatch_pct"
max    = 3
unit   = "%"
about  = "Up against down current"

[[spec]]
name   = "kvco_spread"
figure = "osc.spread_pct"
max    = 15
unit   = "%"
about  = "Local Kvco over the window against its mean"

[[spec]]
name   = "divide"
figure = "pump.ratio"
min    = 31.99
max    = 32.01
about  = "Divider ratio"
