* Test input for tests/test_tempco.py: a cell holding three strips, two
* through the kit's width variants and one drawn as the generic strip
.subckt opamp narrow wide plain vss
xr1 narrow vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
xr2 wide vss vss sky130_fd_pr__res_xhigh_po_5p73 l=2.5
xr3 plain vss vss sky130_fd_pr__res_xhigh_po w=0.69
+ l=10
.ends opamp
