# ------------------------------------------------------------------------------
# measured_gbw_no_run.toml : GBW figures without the run that made them
# ------------------------------------------------------------------------------

[gbw_mhz]
tt = 380.3
