# ------------------------------------------------------------------------------
# crossings.toml : a crossings file with one corner beyond the locked table
# ------------------------------------------------------------------------------

include = "signoff/integrator.limits.toml"

[[corner]]
name    = "ss_cold_high"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "high"
cap     = "high"
