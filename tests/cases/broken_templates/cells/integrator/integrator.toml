# ------------------------------------------------------------------------------
# integrator.toml : device description of the first integrator
# ------------------------------------------------------------------------------
# Sizes come from the network stage (build/network.json). A size names a part
# of that record; count names how many plates or fingers, times multiplies it.

cell  = "integrator"
ports = ["vinp", "vinn", "vgp", "vgn", "outp", "outn", "vcm", "ibias", "pd",
         "trim0", "trim1", "trim2", "trim3", "vdd", "vss"]

logic_nets = ["trim0", "trim1", "trim2", "trim3", "trimb0", "trimb1", "trimb2", "trimb3"]

[subcell.xopamp]
cell = "opamp"

[subcell.xopamp.pins]
inp   = "vgp"
inn   = "vgn"
outp  = "outp"
outn  = "outn"
vcm   = "vcm"
ibias = "ibias"
pd    = "pd"
vdd   = "vdd"
vss   = "vss"

# ------------------------------------------------------------------------------
# Input resistors
# ------------------------------------------------------------------------------

[device.r1p]
role = "input resistor"
kind = "res_xhigh_po"
pins = { p = "vinp", n = "vgn", b = "vss" }
size = "parts.integrator1.r_in"

[device.r1n]
role = "input resistor"
kind = "res_xhigh_po"
pins = { p = "vinn", n = "vgp", b = "vss" }
size = "parts.integrator1.r_in"

# ------------------------------------------------------------------------------
# Feedback capacitors: fixed part
# ------------------------------------------------------------------------------

[device.c1p]
role = "feedback capacitor, fixed plates"
kind = "cap_mim_m3_1"
pins = { top = "vgn", bot = "outp" }
size = "parts.integrator1.c.plate"
count = "parts.integrator1.c.full"

[device.c1n]
role = "feedback capacitor, fixed plates"
kind = "cap_mim_m3_1"
pins = { top = "vgp", bot = "outn" }
size = "parts.integrator1.c.plate"
count = "parts.integrator1.c.full"

[device.c1fp]
role = "feedback capacitor, rest of the fixed part"
kind = "cap_mim_m3_1"
pins = { top = "vgn", bot = "outp" }
size = "parts.integrator1.c.fraction"
optional = true

[device.c1fn]
role = "feedback capacitor, rest of the fixed part"
kind = "cap_mim_m3_1"
pins = { top = "vgp", bot = "outn" }
size = "parts.integrator1.c.fraction"
optional = true

# ------------------------------------------------------------------------------
# Trim bit 0: 1 LSB on each side
# ------------------------------------------------------------------------------

[device.cb0p]
role = "trim capacitor, bit 0"
kind = "cap_mim_m3_1"
pins = { top = "sb0p", bot = "outp" }
size = "parts.integrator1.c.plate"
count = "parts.integrator1.c.lsb"
times = 1

[device.sw0p]
role = "trim switch, bit 0"
kind = "pfet_01v8_lvt"
pins = { d = "sb0p", g = "trimb0", s = "vgn", b = "vdd" }
size = "trim.switch.lsb"
times = 1

[device.cb0n]
role = "trim capacitor, bit 0"
kind = "cap_mim_m3_1"
pins = { top = "sb0n", bot = "outn" }
size = "parts.integrator1.c.plate"
count = "parts.integrator1.c.lsb"
times = 1

[device.sw0n]
role = "trim switch, bit 0"
kind = "pfet_01v8_lvt"
pins = { d = "sb0n", g = "trimb0", s = "vgp", b = "vdd" }
size = "trim.switch.lsb"
times = 1

[device.inv0n]
role = "trim inverter"
kind = "nfet_01v8"
pins = { d = "trimb0", g = "trim0", s = "vss", b = "vss" }
w    = 1.0
l    = 0.15

[device.inv0p]
role = "trim inverter"
kind = "pfet_01v8"
pins = { d = "trimb0", g = "trim0", s = "vdd", b = "vdd" }
w    = 2.0
l    = 0.15

# ------------------------------------------------------------------------------
# Trim bit 1: 2 LSB on each side
# ------------------------------------------------------------------------------

[device.cb1p]
role = "trim capacitor, bit 1"
kind = "cap_mim_m3_1"
pins = { top = "sb1p", bot = "outp" }
size = "parts.integrator1.c.plate"
count = "parts.integrator1.c.lsb"
times = 2

[device.sw1p]
role = "trim switch, bit 1"
kind = "pfet_01v8_lvt"
pins = { d = "sb1p", g = "trimb1", s = "vgn", b = "vdd" }
size = "trim.switch.lsb"
times = 2

[device.cb1n]
role = "trim capacitor, bit 1"
kind = "cap_mim_m3_1"
pins = { top = "sb1n", bot = "outn" }
size = "parts.integrator1.c.plate"
count = "parts.integrator1.c.lsb"
times = 2

[device.sw1n]
role = "trim switch, bit 1"
kind = "pfet_01v8_lvt"
pins = { d = "sb1n", g = "trimb1", s = "vgp", b = "vdd" }
size = "trim.switch.lsb"
times = 2

[device.inv1n]
role = "trim inverter"
kind = "nfet_01v8"
pins = { d = "trimb1", g = "trim1", s = "vss", b = "vss" }
w    = 1.0
l    = 0.15

[device.inv1p]
role = "trim inverter"
kind = "pfet_01v8"
pins = { d = "trimb1", g = "trim1", s = "vdd", b = "vdd" }
w    = 2.0
l    = 0.15

# ------------------------------------------------------------------------------
# Trim bit 2: 4 LSB on each side
# ------------------------------------------------------------------------------

[device.cb2p]
role = "trim capacitor, bit 2"
kind = "cap_mim_m3_1"
pins = { top = "sb2p", bot = "outp" }
size = "parts.integrator1.c.plate"
count = "parts.integrator1.c.lsb"
times = 4

[device.sw2p]
role = "trim switch, bit 2"
kind = "pfet_01v8_lvt"
pins = { d = "sb2p", g = "trimb2", s = "vgn", b = "vdd" }
size = "trim.switch.lsb"
times = 4

[device.cb2n]
role = "trim capacitor, bit 2"
kind = "cap_mim_m3_1"
pins = { top = "sb2n", bot = "outn" }
size = "parts.integrator1.c.plate"
count = "parts.integrator1.c.lsb"
times = 4

[device.sw2n]
role = "trim switch, bit 2"
kind = "pfet_01v8_lvt"
pins = { d = "sb2n", g = "trimb2", s = "vgp", b = "vdd" }
size = "trim.switch.lsb"
times = 4

[device.inv2n]
role = "trim inverter"
kind = "nfet_01v8"
pins = { d = "trimb2", g = "trim2", s = "vss", b = "vss" }
w    = 1.0
l    = 0.15

[device.inv2p]
role = "trim inverter"
kind = "pfet_01v8"
pins = { d = "trimb2", g = "trim2", s = "vdd", b = "vdd" }
w    = 2.0
l    = 0.15

# ------------------------------------------------------------------------------
# Trim bit 3: 8 LSB on each side
# ------------------------------------------------------------------------------

[device.cb3p]
role = "trim capacitor, bit 3"
kind = "cap_mim_m3_1"
pins = { top = "sb3p", bot = "outp" }
size = "parts.integrator1.c.plate"
count = "parts.integrator1.c.lsb"
times = 8

[device.sw3p]
role = "trim switch, bit 3"
kind = "pfet_01v8_lvt"
pins = { d = "sb3p", g = "trimb3", s = "vgn", b = "vdd" }
size = "trim.switch.lsb"
times = 8

[device.cb3n]
role = "trim capacitor, bit 3"
kind = "cap_mim_m3_1"
pins = { top = "sb3n", bot = "outn" }
size = "parts.integrator1.c.plate"
count = "parts.integrator1.c.lsb"
times = 8

[device.sw3n]
role = "trim switch, bit 3"
kind = "pfet_01v8_lvt"
pins = { d = "sb3n", g = "trimb3", s = "vgp", b = "vdd" }
size = "trim.switch.lsb"
times = 8

[device.inv3n]
role = "trim inverter"
kind = "nfet_01v8"
pins = { d = "trimb3", g = "trim3", s = "vss", b = "vss" }
w    = 1.0
l    = 0.15

[device.inv3p]
role = "trim inverter"
kind = "pfet_01v8"
pins = { d = "trimb3", g = "trim3", s = "vdd", b = "vdd" }
w    = 2.0
l    = 0.15
