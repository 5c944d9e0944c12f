# ============================================================================
# henna_steer.toml   test configuration of the crossings record
# ============================================================================

include = "signoff/henna_steer.limits.toml"

[library]
cells     = ["henna_bias", "henna_sinks", "henna_element", "henna_load"]
schematic = "spice/{cell}.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "units"
deck = "benches/units.sp"

[[bench]]
name    = "step"
deck    = "benches/step.sp"
minutes = 20

[[cell]]
name   = "henna_sinks"
layout = "build/layout/henna_sinks.gds"
