# ------------------------------------------------------------------------------
# measured_gbw_garbled.toml : an unclosed table header
# ------------------------------------------------------------------------------

run = "signoff run signoff/integrator.toml at commit b09fc08"

[gbw_mhz
tt = 380.3
