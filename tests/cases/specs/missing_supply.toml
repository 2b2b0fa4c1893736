# ------------------------------------------------------------------------------
# missing_supply.toml : no [supply] section
# ------------------------------------------------------------------------------

kit = "sky130A"

[modulator]
order       = 4
osr         = 16
h_inf       = 2.0
levels      = 4
fs_hz       = 80e6
band_hz     = 2.5e6
eld_clocks  = 1
dac         = "nrz"
