strips : resistance of a cell's strips at the corner
* Test input for tests/test_tempco.py: each strip of the cell is read from
* the current that 0.1 V drives through it.
vnarrow narrow 0 0.1
vwide wide 0 0.1
vplain plain 0 0.1
xdut narrow wide plain 0 opamp
.control
op
let r_narrow = -0.1 / i(vnarrow)
let r_wide = -0.1 / i(vwide)
let r_plain = -0.1 / i(vplain)
print r_narrow r_wide r_plain
.endc
.end
