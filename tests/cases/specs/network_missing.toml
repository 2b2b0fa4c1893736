# ------------------------------------------------------------------------------
# network_missing.toml : copy of specs/paper.toml, which has no [network]
# ------------------------------------------------------------------------------

kit = "sky130A"

[modulator]
order       = 4
osr         = 16
h_inf       = 2.0
levels      = 4
fs_hz       = 640e6
band_hz     = 20e6
eld_clocks  = 1
dac         = "nrz"

[supply]
vdd_v       = 1.8
vdd_min_v   = 1.62
vcm_v       = 0.9
