cell   = "opamp"
ports  = ["vdd", "vss"]
device = 3
