# ============================================================================
# tile.toml   drawn block of the report cases
# ============================================================================
[library]
cells  = ["tile"]
layout = "build/layout/{cell}.gds"

[[spec]]
name   = "dnl"
figure = "tile_step.dnl_lsb"
max    = 0.2
unit   = "LSB"
about  = "Largest code step deviation"
