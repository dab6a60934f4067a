* wells: junctions of the core's isolated wells, alone
* ------------------------------------------------------------------------------
* wells.sp   Leakage and capacitance of the drawn well junctions
* ------------------------------------------------------------------------------
* The pw2dn and ps2dn cards cannot sit in gb_core (their series resistance
* breaks the solver on the high-impedance vr node), so each junction is held
* here between ideal sources at its bias in the core, at the drawn size:
* M2's two p-wells on vr, M1's p-well on vss and the three deep n-wells.
vdnw dnw 0 {vdd}
vpw  pw  0 dc 0.06 ac 1
vsub sub 0 dc 0 ac 1
xpw  pw  dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=1300 perim=204
xpw1 sub dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=391  perim=81
xdnw sub dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=1997 perim=310

.control
set num_threads=1
op
* The pw2dn current reads exactly zero for the same reason, so only the
* deep n-well junction's leakage is printed.
let dnw_leak_na = i(vsub) * 1e9
echo "dnw_leak_na = $&dnw_leak_na"

ac lin 1 1meg 1meg
let well_cap_ff = imag(-i(vpw)) / (2 * pi * 1e6) * 1e15
let dnw_cap_ff = imag(-i(vsub)) / (2 * pi * 1e6) * 1e15
echo "well_cap_ff = $&well_cap_ff"
echo "dnw_cap_ff = $&dnw_cap_ff"
.endc
.end
