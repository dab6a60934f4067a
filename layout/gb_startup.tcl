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

# kit device centred on x, y
proc place {device name x y params} {
    box values 0 0 0 0
    set params [dict merge [sky130::${device}_defaults] $params [list guard 0]]
    magic::gencell sky130::$device $name {*}$params
    select cell $name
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

# The core sits to the west, so the injector stands at the east edge and its
# drain line to vgn runs on metal3 to the west edge. Stack devices are centred
# on x = 0, with their source and drain metal centred on x = +-10.15.
set end  10.15
set west -12.5

# sense and cascode rows in the n-well, clamp and pull-down rows below
set sense_y 0
set casc_y  -5.4
set clamp_y -9.6
set pull_y  {-11.4 -13.2 -15.0 -16.8}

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

place sky130_fd_pr__pfet_01v8 xblock  13.0 -1.8     {w 0.42 l 0.35}
place sky130_fd_pr__pfet_01v8 xinject 15.2 -1.8     {w 0.42 l 2}
place sky130_fd_pr__nfet_01v8 xpdkick 13.0 $clamp_y {w 1 l 0.5}

# ------------------------------------------------------------------------------
# Wells and taps
# ------------------------------------------------------------------------------

# Both rings keep metal1 off their west sides, so that vcp and vr can leave
# westward on metal1.

# n-well and n-tap ring on vdd_su
box -11.2um -6.9um 17.6um 1.5um
sky130::nwell_draw
box -10.9um 1.415um 17.3um 1.585um
sky130::mcon_draw

# p-tap ring on vss
box -11.2um -22.4um 14.6um -8.0um
sky130::subconn_guard_draw
box 14.515um -22.1um 14.685um -8.3um
sky130::mcon_draw vert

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

# vss from the source of xpull4 and of xpdkick
rect metal1 10.03 -17.05 14.715 -16.55
rect metal1 13.28 -9.85 14.715 -9.35

# ------------------------------------------------------------------------------
# Injector
# ------------------------------------------------------------------------------

# feed between the switch and the injector
rect metal1 13.28 -2.0 14.17 -1.6

# the switch's unused top gate contact, grown to the minimum metal1 area
rect metal1 12.845 -1.385 13.155 -1.1

# pd from the switch gate down to the gate of xpdkick
rect metal1 12.82 -2.95 13.18 -2.3
rect metal1 12.82 -8.94 13.18 -8.45
via1 13.0 -2.77
via1 13.0 -8.62
rect metal2 12.87 -8.67 13.13 -2.72

# kick on metal2 at x = 11, from the pull-down to the injector gate, and
# on metal3 along y = 0 to the sense drain at the west end
rect metal1 10.03 -9.85 12.72 -9.35
rect metal1 7.0 -5.65 7.97 -5.15
rect metal1 15.0 -1.385 15.4 -0.45
via1 11.0 -9.6
via1 7.23 -5.4
via1 15.2 -0.6
rect metal2 10.85 -9.6 11.15 0.15
rect metal2 10.85 -0.75 15.33 -0.45
rect metal1 -10.4 -0.3 -9.9 0.3
via1 -10.15 0
rect metal2 -10.3 -0.15 -9.45 0.15
via2 -9.6 0
via2 11.0 0
rect metal3 -9.765 -0.165 11.165 0.165

# vgn from the injector drain westward on metal3, with a drop to the clamp gate
rect metal1 16.23 -2.0 16.9 -1.6
via1 16.63 -1.8
rect metal2 16.5 -1.98 17.3 -1.62
via2 17.04 -1.8
rect metal3 $west -1.965 17.23 -1.635

rect metal1 -9.8 -9.19 -9.2 -8.45
via1 -9.5 -8.62
rect metal2 -9.65 -8.67 -9.35 -7.9
via2 -9.5 -8.06
rect metal3 -9.69 -8.225 -9.31 -1.635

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

# bottom plates to the vss ring on metal2
foreach {x0 y0} [concat $mim_a $mim_b $mim_c] {
    via2 [expr {$x0 + 6.85}] [expr {$y0 + 1.0}]
}
rect metal2 [expr {-7.8 + 6.7}] -21.15 [expr {-7.8 + 7.0}] -13.0
rect metal2 [expr {3.7 + 6.7}] -21.15 [expr {3.7 + 7.0}] -15.3
rect metal2 [expr {-7.8 + 6.7}] -21.15 14.75 -20.85
via1 14.6 -21.0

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
port_label vdd_su 1 metal1 0 1.5
port_label vss    2 metal1 14.6 -15.0
port_label pd     3 metal2 13.0 -5.0
port_label vg     4 metal2 0 -7.5
port_label vcp    5 metal1 [expr {$west + 0.2}] -5.97
port_label vgn    6 metal3 [expr {$west + 0.2}] -1.8
port_label vr     7 metal1 [expr {$west + 0.2}] -9.6
port_label kick   0 metal2 11.0 -7.5
port_label sense  0 metal1 10.27 -3.0
port_label feed   0 metal1 13.7 -1.8
port_label pull1  0 metal1 -10.27 -12.3
port_label pull2  0 metal1 10.27 -14.1
port_label pull3  0 metal1 -10.27 -15.9

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
gds write gb_startup
quit -noprompt
