cell  = "opamp"
ports = ["vdd", "vss"]

[device.m1]
kind = "nfet_01v8"
pins = 3
w    = 1.0
l    = 0.15
