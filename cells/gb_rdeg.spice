* ------------------------------------------------------------------------------
* gb_rdeg.spice   Degeneration resistor of the core pair
* ------------------------------------------------------------------------------

* Eight equal res_high_po units of about 6.6 kOhm each, 53 kOhm in all, so
* that the outputs sit at 1.00 uA at tt.
.subckt gb_rdeg vr vss

* ------------------------------------------------------------------------------
* Active units
* ------------------------------------------------------------------------------
xr1     vr  n1  vss sky130_fd_pr__res_high_po w=1.41 l=27.6
xr2     n1  n2  vss sky130_fd_pr__res_high_po w=1.41 l=27.6
xr3     n2  n3  vss sky130_fd_pr__res_high_po w=1.41 l=27.6
xr4     n3  n4  vss sky130_fd_pr__res_high_po w=1.41 l=27.6
xr5     n4  n5  vss sky130_fd_pr__res_high_po w=1.41 l=27.6
xr6     n5  n6  vss sky130_fd_pr__res_high_po w=1.41 l=27.6
xr7     n6  n7  vss sky130_fd_pr__res_high_po w=1.41 l=27.6
xr8     n7  vss vss sky130_fd_pr__res_high_po w=1.41 l=27.6

* ------------------------------------------------------------------------------
* End dummies
* ------------------------------------------------------------------------------
xdum1   vss vss vss sky130_fd_pr__res_high_po w=1.41 l=27.6
xdum2   vss vss vss sky130_fd_pr__res_high_po w=1.41 l=27.6

.ends gb_rdeg
