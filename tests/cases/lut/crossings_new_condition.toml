# ------------------------------------------------------------------------------
# crossings_new_condition.toml : a crossing at a process and temperature of its own
# ------------------------------------------------------------------------------

include = "signoff/integrator.limits.toml"

[[corner]]
name    = "fs_warm"
process = "fs"
vdd     = 1.8
temp    = 85
