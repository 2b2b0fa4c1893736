# ------------------------------------------------------------------------------
# crossings_conflict.toml : a crossings file that redefines a locked corner
# ------------------------------------------------------------------------------

include = "signoff/integrator.limits.toml"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.62
temp    = 27
