# ------------------------------------------------------------------------------
# loop_filter_negative.toml : negative C3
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

[supply]
vdd_v       = 1.8
vdd_min_v   = 1.62
vcm_v       = 0.9

[noise]
sndr_db          = 62.0
margin_db        = 6.0
temperature_c    = 125.0
r1_share         = 0.35
dac_share        = 0.35
opamp_share      = 0.2
second_share     = 0.1
dac_gm_id        = 4.0
dac_reference_hz = 10.0e3

[loop_filter]
r2_ohm           = 60.0e3
c3_f             = -0.5e-12
c4_f             = 0.3e-12
summing_gbw_hz   = 2.0e9
summing_unity_hz = 212.0e6
dac_output_ff    = 30.0
summing_input_ff = 200.0
