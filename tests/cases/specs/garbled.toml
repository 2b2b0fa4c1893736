kit = "sky130A"
[modulator
order = 4
