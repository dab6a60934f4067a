# ------------------------------------------------------------------------------
# gb_startup.tcl   Layout of the start-up injector
# ------------------------------------------------------------------------------
drc off
load gb_startup -silent
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# kit device centred on x, y, turned a quarter clockwise if asked
proc place {device name x y params {turn 0}} {
    box values 0 0 0 0
    set params [dict merge [sky130::${device}_defaults] $params [list guard 0]]
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    if {$turn} {
        rotate 90
    }
    set bbox [box values]
    set dx [expr {$x - [magic::i2u [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]]}]
    set dy [expr {$y - [magic::i2u [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]]}]
    move e ${dx}um
    move n ${dy}um
    select clear
}

proc via1 {x y} {
    box [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

# via1 on a narrow vertical strip: metal1 grows north and south
proc via1v {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    box [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
}

proc port_label {name number layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    if {$number > 0} {
        port make $number
    }
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The core sits to the west, so every line to it leaves at the west edge. The
# injector row stands at the east end of the n-well, the injection limit
# beside it, and the long limit pull-up turned upright in an n-well column at
# the east edge. Stack devices are centred on x = 0, with their source and
# drain metal centred on x = +-10.15.
set end  10.15
set west -13.6

# sense and cascode rows in the n-well, clamp and pull-down rows below
set sense_y 0
set casc_y  -5.4
set clamp_y -9.6
set pull_y  {-11.4 -13.2 -15.0 -16.8}

# injector row and the inverter row under it
set inject_y -1.8
set inv_y    -4.6

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
set long {w 0.5 l 20}
place sky130_fd_pr__pfet_01v8 xsense 0 $sense_y {w 0.8 l 20}
place sky130_fd_pr__pfet_01v8_lvt xsensec 9.0 $casc_y {w 0.5 l 2}

place sky130_fd_pr__nfet_01v8 xclamp 0 $clamp_y $long
foreach name {xpull1 xpull2 xpull3 xpull4} y $pull_y {
    place sky130_fd_pr__nfet_01v8 $name 0 $y $long
}

place sky130_fd_pr__pfet_01v8 xblock  13.0  $inject_y {w 0.42 l 0.35}
place sky130_fd_pr__pfet_01v8 xinject 15.2  $inject_y {w 0.42 l 2}

place sky130_fd_pr__pfet_01v8 xkickbp 12.2  $inv_y {w 0.42 l 1}
place sky130_fd_pr__pfet_01v8 xarmbp  15.9  $inv_y {w 0.42 l 2}
place sky130_fd_pr__nfet_01v8 xkickbn 12.2  -11.6  {w 0.42 l 1}
place sky130_fd_pr__nfet_01v8 xarmbn  16.4  -8.95  {w 2 l 0.5} 1

# The generator's w is per finger, so 4 x 8.5 um draws the schematic's
# w=34 nf=4.
place sky130_fd_pr__nfet_01v8 xarmn   16.4  -14.4  {w 8.5 l 0.35 nf 4}
place sky130_fd_pr__pfet_01v8 xarmp   20.3  -9.6   {w 0.42 l 20} 1

# power-down pull of kick, upright in the free corner under the pull-down
place sky130_fd_pr__nfet_01v8 xpdkick 12.0  -19.6  {w 0.42 l 4} 1

# join switch in the substrate west of the rings, between the core lines
place sky130_fd_pr__nfet_01v8 xjoin  -12.35 -7.6   {w 1 l 0.5} 1

# ------------------------------------------------------------------------------
# Wells and taps
# ------------------------------------------------------------------------------

# Both rings keep metal1 off their west sides, so that the core lines can
# leave westward on metal1.

# n-well and n-tap ring on vdd_su, with the column of the limit pull-up. The
# main ring's bottom contacts stop short of the column's west side, whose
# contacts run through the junction.
box 19.0um -21.4um 21.6um 1.5um
sky130::nwell_draw
box -11.2um -6.9um 19.0um 1.5um
sky130::nwell_draw
box 18.4um -6.985um 18.915um -6.815um
erase nsc
paint nsd
paint li
box -10.9um 1.415um 21.3um 1.585um
sky130::mcon_draw

# p-tap rings on vss, the second around the limit's n-devices, and vss along
# the bottom edge
box -11.2um -22.4um 14.6um -8.0um
sky130::subconn_guard_draw
box 14.6um -22.4um 18.2um -8.0um
sky130::subconn_guard_draw
box 14.515um -22.1um 14.685um -8.3um
sky130::mcon_draw vert
box -10.9um -22.485um 14.3um -22.315um
sky130::mcon_draw
rect metal1 14.3 -22.515 14.715 -22.1

# ------------------------------------------------------------------------------
# Serpentines
# ------------------------------------------------------------------------------

# Links sit on the outer half of the source and drain metal, 0.16 um clear
# of the gate metal, so that none touches a gate contact.
proc link {side y1 y2} {
    global end
    if {$side eq "east"} {
        rect metal1 [expr {$end - 0.01}] [expr {$y2 - 0.25}] [expr {$end + 0.25}] [expr {$y1 + 0.25}]
    } else {
        rect metal1 [expr {-$end - 0.25}] [expr {$y2 - 0.25}] [expr {-$end + 0.01}] [expr {$y1 + 0.25}]
    }
}

# sense net from the east end of xsense down to the cascode
link east 0     $casc_y

# pull-down stack, kick shared with the clamp drain at the east end
link east $clamp_y -11.4
link west -11.4 -13.2
link east -13.2 -15.0
link west -15.0 -16.8

# gate spines on vg
rect metal1 -0.2 -1.1 0.2 0.835
rect metal1 -0.2 -17.485 0.2 -10.76

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

# vdd_su to the source of xblock, and up from the cascode's source
rect metal1 12.35 -2.0 12.6 1.615
rect metal1 12.35 -2.0 12.7 -1.6
rect metal2 7.1 -5.53 7.36 1.5
via1 7.23 1.5

# vdd_su from the source of xkickbp down to the ring
rect metal1 12.73 -4.81 13.42 -4.39
rect metal1 13.2 -6.9 13.42 -4.39
box 13.225um -6.985um 13.395um -6.815um
sky130::mcon_draw

# vss from the sources of xpull4, xkickbn and xpdkick
rect metal1 10.03 -17.05 14.715 -16.55
rect metal1 12.73 -11.81 14.6 -11.39
rect metal1 11.79 -22.3 12.21 -21.63

# ------------------------------------------------------------------------------
# Injector
# ------------------------------------------------------------------------------

# feed between the switch and the injector, down to xarmbp and up over the
# row to the top of xarmp. The top run clears the end of xarmp's gate strip
# by 0.15 um.
rect metal1 13.28 -2.0 14.17 -1.6
rect metal1 13.62 -4.81 14.05 0.81
rect metal1 13.62 -4.81 14.87 -4.39
rect metal1 13.62 0.53 20.51 0.81

# the switch's unused top gate contact, grown to the minimum metal1 area
rect metal1 12.845 -1.385 13.155 -1.1

# pd from the switch gate down to the bottom edge, with a branch to the
# east gate contact of xpdkick
rect metal1 12.82 -2.95 13.18 -2.3
via1 13.0 -2.77
rect metal2 12.87 -22.485 13.13 -2.72
via1v 12.485 -19.6
rect metal2 12.305 -19.73 13.13 -19.47

# kick on metal2 at x = 11, from the pull-down to both inverter gates,
# along y = -0.3 to xarmp, on metal3 along y = 0 to the sense drain at the
# west end, and down to the drain of xpdkick, stepping east above the
# MIM's via2
rect metal1 10.03 -9.85 11.2 -9.35
rect metal1 7.0 -5.65 7.97 -5.15
via1 11.0 -9.6
via1 7.23 -5.4
via1v 19.77 -0.3
rect metal2 10.85 -14.65 11.15 0.15
rect metal2 10.85 -0.45 19.95 -0.15
rect metal2 10.85 -14.65 12.15 -14.35
rect metal2 11.85 -17.455 12.15 -14.35
via1v 12.0 -17.455
rect metal1 -10.4 -0.3 -9.9 0.3
via1 -10.15 0
rect metal2 -10.3 -0.15 -9.45 0.15
via2 -9.6 0
via2 11.0 0
rect metal3 -9.765 -0.165 11.165 0.165

# kick to the inverter gates
via1 11.0 -4.07
rect metal1 10.82 -4.185 11.72 -3.955
via1 11.0 -11.115
rect metal1 10.82 -11.23 11.72 -11.0

# vgn from the injector drain westward on metal3, down on metal2 to the
# gates of xarmn, and with a drop to the clamp gate
rect metal1 16.23 -2.0 18.63 -1.6
via1 18.45 -1.8
via2 18.45 -1.8
rect metal3 $west -1.965 18.615 -1.635
rect metal2 18.32 -9.875 18.58 -1.8

rect metal1 -9.8 -9.19 -9.2 -8.45
via1 -9.5 -8.62
rect metal2 -9.65 -8.67 -9.35 -7.9
via2 -9.5 -8.06
rect metal3 -9.69 -8.225 -9.31 -1.635

# ------------------------------------------------------------------------------
# Injection limit
# ------------------------------------------------------------------------------

# xarmn gates joined over the top contacts and out east to vgn, and the
# bottom contacts joined for metal1 area
rect metal1 15.285 -9.99 18.63 -9.76
rect metal1 15.285 -19.04 17.515 -18.81
via1 18.45 -9.875

# xarmn sources: the west one to the ring, the others and xarmbn's on metal2
rect metal1 14.6 -14.55 15.1 -14.25
foreach x {15.12 16.4 17.68} {
    via1 $x -11.7
}
rect metal2 14.99 -11.83 17.81 -11.57
via1 16.0 -9.345
rect metal2 15.87 -11.7 16.13 -9.345

# armed: xarmn drains on metal2, east and down to the foot of xarmp, and up
# on metal3 to the gates of xarmbn and xarmbp
foreach x {15.76 17.04} {
    via1 $x -17.1
}
rect metal2 14.935 -17.23 20.43 -16.97
via1 20.3 -19.745
rect metal2 20.17 -19.9 20.43 -17.1
via2 15.12 -17.1
via1v 15.12 -8.95
via2 15.12 -8.95
via1 15.12 -5.13
via2 15.12 -5.13
rect metal3 14.97 -17.25 15.27 -4.98

# armedb from the drain of xarmbp up to the injector's bottom gate contact
# and down to xarmbn
rect metal1 16.93 -4.81 17.4 -4.39
rect metal1 17.15 -8.5 17.4 -2.215
rect metal1 16.1 -2.445 17.4 -2.215

# ------------------------------------------------------------------------------
# da joined to vg
# ------------------------------------------------------------------------------

# kickb from the inverter drains on metal2 at x = 11.555, west on metal3
# above vgn, and down on metal2 to the gate of xjoin
via1v 11.555 -4.6
via1v 11.555 -11.6
rect metal2 11.425 -11.6 11.685 -0.9
via2 11.555 -0.9
rect metal3 -13.28 -1.05 11.72 -0.75
via2 -13.13 -0.9
rect metal2 -13.26 -7.6 -13.0 -0.9
via1v -13.13 -7.6

# vg from the north row of xjoin, da from the south row, both to the edge
rect metal1 -12.08 -7.2 -11.85 -6.6
rect metal1 $west -6.75 0.18 -6.5
via1 0 -6.62
rect metal1 -12.08 -8.72 -11.85 -8.0
rect metal1 $west -8.72 -11.85 -8.48

# ------------------------------------------------------------------------------
# Pull-down capacitors
# ------------------------------------------------------------------------------

# One MIM on each inner net of the stack, over the rows. The bottom plates
# (metal3) are vss and the top plates are reached on metal4 from a metal3
# island beside each array.
proc mim {name x0 y0} {
    box values 0 0 0 0
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 6 l 6}]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
    select cell $name
    move to ${x0}um ${y0}um
    select clear
}

proc via3 {x y} {
    box [expr {$x - 0.16}]um [expr {$y - 0.16}]um [expr {$x + 0.16}]um [expr {$y + 0.16}]um
    sky130::via3_draw
}

# array origin, island, and whether the island also takes a via1 from a link
proc tap_plate {x0 y0 island_x y {from_link 1}} {
    if {$from_link} {
        via1 $island_x $y
    }
    via2 [expr {$island_x + 0.45}] $y
    rect metal2 [expr {$island_x - 0.15}] [expr {$y - 0.15}] [expr {$island_x + 0.6}] [expr {$y + 0.15}]
    via3 [expr {$island_x + 0.9}] $y
    rect metal3 [expr {$island_x + 0.285}] [expr {$y - 0.25}] [expr {$island_x + 1.15}] [expr {$y + 0.25}]
    rect metal4 [expr {$island_x + 0.75}] [expr {$y - 0.3}] [expr {$x0 + 1.0}] [expr {$y + 0.3}]
}

set mim_a {-7.8 -14.0}
set mim_b {-7.8 -21.7}
set mim_c { 3.7 -16.5}
mim xcpull1 {*}$mim_a
mim xcpull3 {*}$mim_b
mim xcpull2 {*}$mim_c

# pull1 and pull3 from the west links, pull2 from the east link on metal2
tap_plate {*}$mim_a -10.27 -12.3
tap_plate {*}$mim_b -10.27 -15.9
via1 10.27 -14.1
rect metal2 1.1 -14.25 10.42 -13.95
tap_plate {*}$mim_c 1.25 -14.1 0

# bottom plates on metal2 to the vss strip along the bottom edge
foreach {x0 y0} [concat $mim_a $mim_b $mim_c] {
    via2 [expr {$x0 + 6.85}] [expr {$y0 + 1.0}]
}
rect metal2 [expr {-7.8 + 6.7}] -21.15 [expr {-7.8 + 7.0}] -13.0
rect metal2 [expr {3.7 + 6.7}] -22.4 [expr {3.7 + 7.0}] -15.3
rect metal2 [expr {-7.8 + 6.7}] -21.15 [expr {3.7 + 7.0}] -20.85
via1 10.55 -22.4

# ------------------------------------------------------------------------------
# Gate and core lines
# ------------------------------------------------------------------------------

# vg joins both spines on metal2
via1 0 -0.9
via1 0 -12.3
rect metal2 -0.13 -12.3 0.13 -0.9

# vcp from the cascode gate, vr from the clamp source
rect metal1 $west -6.085 8.1 -5.855
rect metal1 $west -9.85 -10.03 -9.35

# ------------------------------------------------------------------------------
# Ports and probed nets
# ------------------------------------------------------------------------------
set edge [expr {$west + 0.2}]
port_label vdd_su 1 metal1 0 1.5
port_label vss    2 metal1 0 -22.4
port_label pd     3 metal2 13.0 -22.3
port_label vg     4 metal1 $edge -6.62
port_label vcp    5 metal1 $edge -5.97
port_label vgn    6 metal3 $edge -1.8
port_label vr     7 metal1 $edge -9.6
port_label da     8 metal1 $edge -8.6
port_label kick   0 metal2 11.0 -7.5
port_label sense  0 metal1 10.27 -3.0
port_label feed   0 metal1 13.83 -3.5
port_label pull1  0 metal1 -10.27 -12.3
port_label pull2  0 metal1 10.27 -14.1
port_label pull3  0 metal1 -10.27 -15.9
port_label armed  0 metal2 17.5 -17.1
port_label armedb 0 metal1 17.27 -6.0
port_label kickb  0 metal2 11.555 -7.5

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
gds write gb_startup
quit -noprompt
