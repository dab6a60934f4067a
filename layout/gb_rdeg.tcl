# ------------------------------------------------------------------------------
# gb_rdeg.tcl   Layout of the trimmed degeneration resistor
# ------------------------------------------------------------------------------
drc off
load gb_rdeg -silent
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# kit device without guard ring, its origin at (x, y). The generator's box is
# centred on the origin except for a pfet without bottom gate contact, whose
# box sits 0.085 um low.
proc place {device name x y settings {offset 0}} {
    box values 0 0 0 0
    set params [dict merge [sky130::sky130_fd_pr__${device}_defaults] {guard 0} $settings]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
    select cell $name
    set bbox [select bbox]
    set dx [expr {$x - ([lindex $bbox 0] + [lindex $bbox 2]) / 400.0}]
    set dy [expr {$y - $offset - ([lindex $bbox 1] + [lindex $bbox 3]) / 400.0}]
    move e ${dx}um
    move n ${dy}um
    select clear
}

proc via {cut x y} {
    set h [dict get {via1 0.13 via2 0.14} $cut]
    box values [expr {$x - $h}]um [expr {$y - $h}]um [expr {$x + $h}]um [expr {$y + $h}]um
    sky130::${cut}_draw
}

# metal1 to metal3, the two cuts side by side along x
proc via_stack {x y {toward 0.5}} {
    via via1 $x $y
    via via2 [expr {$x + $toward}] $y
    hwire metal2 $y $x [expr {$x + $toward}]
}

# vertical tap line of li, contacts and diffusion, as the kit's guard ring
# draws it, with metal1 over its contacts
proc tap_line {contact diffusion x y1 y2} {
    box values [expr {$x - 0.085}]um ${y1}um [expr {$x + 0.085}]um ${y2}um
    paint li
    box values [expr {$x - 0.085}]um [expr {$y1 + 0.3}]um [expr {$x + 0.085}]um [expr {$y2 - 0.3}]um
    paint $contact
    box values [expr {$x - 0.085}]um ${y1}um [expr {$x + 0.085}]um ${y2}um
    paint $diffusion
    box values [expr {$x - 0.085}]um [expr {$y1 + 0.3}]um [expr {$x + 0.085}]um [expr {$y2 - 0.3}]um
    sky130::mcon_draw vert
}

# horizontal tap line without metal
proc tap_row {contact diffusion y x1 x2} {
    box values ${x1}um [expr {$y - 0.085}]um ${x2}um [expr {$y + 0.085}]um
    paint li
    box values [expr {$x1 + 0.3}]um [expr {$y - 0.085}]um [expr {$x2 - 0.3}]um [expr {$y + 0.085}]um
    paint $contact
    box values ${x1}um [expr {$y - 0.085}]um ${x2}um [expr {$y + 0.085}]um
    paint $diffusion
}

proc mcon_line {x1 y1 x2 y2 {direction vert}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::mcon_draw $direction
}

set labels {}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Two rows of 27 resistor units, the fixed row at the top and the trim row at
# the bottom, with the six driver rows and the switch row between them. The
# string runs from vr at the east end of the top row to its west end, down to
# the trim row, and east to vss, so the segment nodes face the switches.
set slot0        6.2
set pitch        1.89
set head_hw      0.655
set head_in      2.475
set head_out     4.58

set trim_y       0.0
set switch_y     11.05
set fixed_y      33.7
set driver_y0    19.1
set driver_dy    1.7
set inverter_y0  6.2
set inverter_dy  1.72

# p-tap ring on vss
set ring_w       -1.9
set ring_e       57.05
set ring_s       -5.5
set ring_n       39.2

# inverters and vdd tap at the west edge
set inverter_n   -0.6
set inverter_p   0.8
set inverter_mid 0.1
set vdd_x        1.7
set edge_w       -2.2

# driver rows
set slow_p       8.45
set slow_l       25.65
set slow_r       [expr {$slow_l + 20.29}]

# switch k sits at 53.2 - 5k, switch 0 at the east end above the vss end of
# the string
proc switch_x {k} {
    expr {53.2 - 5.0 * $k}
}

proc slot_x {slot} {
    expr {$::slot0 + $slot * $::pitch}
}

proc driver_y {k} {
    expr {$::driver_y0 + $k * $::driver_dy}
}

proc inverter_y {row} {
    expr {$::inverter_y0 + $row * $::inverter_dy}
}

# ------------------------------------------------------------------------------
# Resistor rows
# ------------------------------------------------------------------------------
# Every unit, fixed and trim, is the same res_high_po of 1.41 x 5.06 um in one
# orientation, 27 to a row at one pitch, with a dummy on vss at each end.
foreach name {xfixed xtrim} y [list $fixed_y $trim_y] {
    place res_high_po_1p41 $name [slot_x 13] $y {w 1.41 l 5.06 nx 27}
}

# metal1 over the heads of slots first..last, north or south side of a row
proc heads {row side first last} {
    set y [expr {$row eq "fixed" ? $::fixed_y : $::trim_y}]
    set x1 [expr {[slot_x $first] - $::head_hw}]
    set x2 [expr {[slot_x $last] + $::head_hw}]
    if {$side eq "north"} {
        rect metal1 $x1 [expr {$y + $::head_in}] $x2 [expr {$y + $::head_out}]
    } else {
        rect metal1 $x1 [expr {$y - $::head_out}] $x2 [expr {$y - $::head_in}]
    }
}

proc head_y {row side} {
    set y [expr {$row eq "fixed" ? $::fixed_y : $::trim_y}]
    set mid [expr {($::head_in + $::head_out) / 2.0}]
    expr {$side eq "north" ? $y + $mid : $y - $mid}
}

proc strap {row side first last net} {
    heads $row $side $first $last
    set x [expr {([slot_x $first] + [slot_x $last]) / 2.0}]
    lappend ::labels $net metal1 $x [head_y $row $side]
}

# fixed row: f1 at slot 25 with vr on its north head, f25 at slot 1
for {set i 1} {$i <= 24} {incr i} {
    set side [expr {$i % 2 ? "south" : "north"}]
    strap fixed $side [expr {25 - $i}] [expr {26 - $i}] n$i
}

# trim row from the west: f26 to f29, then segments 5 to 0 toward vss
foreach {side first last net} {
    south  1  2 n26
    north  2  3 n27
    south  3  4 n28
    north  4  5 seg5
    south  5  6 n29
    north  6  7 n30
    south  7  8 n31
    north  8  9 n32
    south  9 10 n33
    north 10 11 n34
    south 11 12 n35
    north 12 13 seg4
    south 13 14 n36
    north 14 15 n37
    south 15 16 n38
    north 16 17 seg3
    south 17 18 n39
    north 18 19 seg2
    south 19 21 seg1
    north 20 25 seg0
} {
    strap trim $side $first $last $net
}

# n25 from the fixed row's west unit down to f26, on metal3 past the drivers
heads fixed south 1 1
heads trim north 1 1
set n25_x [slot_x 1]
via_stack $n25_x [head_y fixed south]
via_stack $n25_x [head_y trim north]
vwire metal3 [expr {$n25_x + 0.5}] [head_y trim north] [head_y fixed south]
lappend labels n25 metal1 [expr {$n25_x - 0.3}] [head_y trim north]

# vr from the north head of f1 across the ring to the north edge
set vr_x [slot_x 25]
heads fixed north 25 25
rect metal1 [expr {$vr_x - 0.3}] [expr {$fixed_y + $head_out}] [expr {$vr_x + 0.3}] [expr {$ring_n + 0.3}]

# ------------------------------------------------------------------------------
# Dummies and vss ends
# ------------------------------------------------------------------------------
# Slot 0 of each row ties to the west ring, slot 26 to the east ring. The
# four units of segment 0 and the east dummy share a south strap to the south
# ring.
foreach row {fixed trim} {
    foreach side {north south} {
        heads $row $side 0 0
        heads $row $side 26 26
        set y [head_y $row $side]
        hwire metal1 $y $ring_w [slot_x 0] 2.1
        hwire metal1 $y [slot_x 26] $ring_e 2.1
    }
}
heads trim south 22 26
rect metal1 [expr {[slot_x 22] - $head_hw}] [expr {$ring_s - 0.1}] \
    [expr {[slot_x 26] + $head_hw}] [expr {$trim_y - $head_in}]
rect metal1 [expr {[slot_x 0] - $head_hw}] [expr {$ring_s - 0.1}] \
    [expr {[slot_x 0] + $head_hw}] [expr {$trim_y - $head_in}]

# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------
# Switch k spans segment k, between string nodes k and k + 1 (vss, seg0 to
# seg5). Its five outer stripes take node k and its four inner stripes node
# k + 1, each node on one metal2 bus at one of two heights, so that
# neighbouring switches share a bus.
set bus_y [list [expr {$switch_y - 4.3}] [expr {$switch_y - 3.6}]]

for {set k 0} {$k < 6} {incr k} {
    set x [switch_x $k]
    place nfet_01v8 xsw$k $x $switch_y {w 10 l 0.15 nf 8}

    # gate contacts alternate top and bottom; both straps join at the east side
    set top [expr {$switch_y + 5.16}]
    set bottom [expr {$switch_y - 5.39}]
    rect metal1 [expr {$x - 1.345}] $top [expr {$x + 2.51}] [expr {$top + 0.23}]
    rect metal1 [expr {$x - 1.825}] $bottom [expr {$x + 2.51}] [expr {$bottom + 0.23}]
    rect metal1 [expr {$x + 2.25}] $bottom [expr {$x + 2.51}] [expr {$top + 0.23}]

    for {set stripe 0} {$stripe < 9} {incr stripe} {
        set node [expr {$k + $stripe % 2}]
        via via1 [expr {$x - 1.92 + 0.48 * $stripe}] [lindex $bus_y [expr {$node % 2}]]
    }
}

# node buses, each dropping to its strap on the trim row. The drops of the
# upper buses pass between the lower ones, and vss drops onto the east dummy.
proc bus {node x1 x2 drop {strap_side north}} {
    set y [lindex $::bus_y [expr {$node % 2}]]
    hwire metal2 $y $x1 $x2 0.36
    set end [head_y trim $strap_side]
    vwire metal2 $drop $y $end
    via via1 $drop $end
}

bus 0 [expr {[switch_x 0] - 1.92}] 55.15 55.15
for {set node 1} {$node < 6} {incr node} {
    set x1 [expr {[switch_x $node] - 1.92}]
    set x2 [expr {[switch_x [expr {$node - 1}]] + 1.44}]
    set drop [dict get {1 50.46 2 45.0 3 40.46 4 36.4 5 30.46} $node]
    bus $node $x1 $x2 $drop [expr {$node == 2 ? "south" : "north"}]
}

# seg5 leaves the bus under the switch row, to the west end of the string
set seg5_x1 [expr {[switch_x 5] - 1.44}]
set seg5_x2 [expr {[switch_x 5] + 1.44}]
set seg5_low [expr {$switch_y - 5.95}]
set seg5_drop [expr {[slot_x 5] + 0.15}]
hwire metal2 [lindex $bus_y 0] $seg5_x1 $seg5_x2 0.36
vwire metal2 $seg5_x1 [lindex $bus_y 0] $seg5_low
hwire metal2 $seg5_low $seg5_drop $seg5_x1
vwire metal2 $seg5_drop $seg5_low [head_y trim north]
via via1 $seg5_drop [head_y trim north]

# ------------------------------------------------------------------------------
# Slow drivers
# ------------------------------------------------------------------------------
# Row k holds the 0.42/12 pfet in the n-well at the west, then the two 0.5/20
# nfets in series, which share their middle contact (stack). gate k is the
# joint of the pfet and the upper nfet, and every gate strip of the row is
# the row's input.
for {set k 0} {$k < 6} {incr k} {
    set y [driver_y $k]
    place pfet_01v8 xslowp$k $slow_p $y {w 0.42 l 12}
    place nfet_01v8 xslown$k $slow_l $y {w 0.5 l 20}
    place nfet_01v8 xslows$k $slow_r $y {w 0.5 l 20}

    # vdd from the tap, vss to the east ring
    rect metal1 $vdd_x [expr {$y - 0.15}] [expr {$slow_p - 6.03}] [expr {$y + 0.15}]
    rect metal1 [expr {$slow_r + 10.03}] [expr {$y - 0.15}] $ring_e [expr {$y + 0.15}]

    # gate strips joined along the row
    rect metal1 [expr {$slow_p + 5.9}] [expr {$y + 0.415}] [expr {$slow_l - 9.9}] [expr {$y + 0.645}]
    rect metal1 [expr {$slow_l + 9.9}] [expr {$y + 0.415}] [expr {$slow_r - 9.9}] [expr {$y + 0.645}]
    rect metal1 [expr {$slow_l + 10.03}] [expr {$y - 0.25}] [expr {$slow_l + 10.26}] [expr {$y + 0.25}]
    lappend labels stack$k metal1 [expr {$slow_l + 10.145}] $y
    lappend labels [expr {$k == 5 ? "buf5" : "inv$k"}] metal1 [expr {$slow_l + 10.145}] [expr {$y + 0.53}]

    # gate k on metal3 along the row, then down on metal2 to its switch
    set joint_x [expr {($slow_p + 6.26 + $slow_l - 10.26) / 2.0}]
    rect metal1 [expr {$slow_p + 6.03}] [expr {$y - 0.2}] [expr {$slow_l - 10.03}] [expr {$y + 0.2}]
    lappend labels gate$k metal1 [expr {$slow_l - 10.1}] $y
    via_stack [expr {$joint_x - 0.25}] $y
    set drop [expr {[switch_x $k] + 0.3}]
    hwire metal3 $y [expr {$joint_x + 0.25}] $drop
    via via2 $drop $y
    vwire metal2 $drop $y [expr {$switch_y + 5.275}]
    via via1 $drop [expr {$switch_y + 5.275}]
}

# ------------------------------------------------------------------------------
# Inverters
# ------------------------------------------------------------------------------
# One inverter to a row, nfet at the west on the ring, pfet in the n-well on
# the vdd tap. Rows 0 to 5 take trim0 to trim5; row 6 turns inv5 into buf5.
# Each output runs east on metal2 to its own lane up to its driver row, the
# lower rows on the outer lanes so that no lane crosses an output.
set lanes {0 5.9 1 5.3 2 4.7 3 4.1 4 3.5 6 2.9}
set lane_row {0 0 1 1 2 2 3 3 4 4 6 5}

for {set row 0} {$row < 7} {incr row} {
    set y [inverter_y $row]
    place nfet_01v8 xinn$row $inverter_n $y {w 0.42 l 0.15 botc 0}
    place pfet_01v8 xinp$row $inverter_p $y {w 0.84 l 0.15 botc 0} 0.085

    # vss, vdd and output on the pads' common height
    rect metal1 $ring_w [expr {$y - 0.25}] [expr {$inverter_n - 0.105}] [expr {$y + 0.05}]
    rect metal1 [expr {$inverter_p + 0.105}] [expr {$y - 0.25}] $vdd_x [expr {$y + 0.05}]
    rect metal1 [expr {$inverter_n + 0.105}] [expr {$y - 0.25}] [expr {$inverter_p - 0.105}] [expr {$y + 0.05}]
    via via1 $inverter_mid [expr {$y - 0.1}]

    # input bar over both gate contacts
    rect metal1 [expr {$inverter_n - 0.145}] [expr {$y + 0.445}] [expr {$inverter_p + 0.145}] [expr {$y + 0.675}]
    via via1 $inverter_mid [expr {$y + 0.56}]

    if {$row < 6} {
        hwire metal2 [expr {$y + 0.56}] $edge_w $inverter_mid
    }
    if {[dict exists $lanes $row]} {
        set lane [dict get $lanes $row]
        set k [dict get $lane_row $row]
        hwire metal2 [expr {$y - 0.1}] $inverter_mid $lane
        set top [expr {[driver_y $k] + 0.53}]
        vwire metal2 $lane [expr {$y - 0.1}] $top
        via via1 $lane $top
    }
}
set names {inv0 inv1 inv2 inv3 inv4 inv5 buf5}
for {set row 0} {$row < 7} {incr row} {
    lappend labels [lindex $names $row] metal1 [expr {$inverter_mid + 0.45}] [expr {[inverter_y $row] - 0.1}]
}

# inv5 up to the input of row 6 on metal3
set jumper_x -0.5
set y5 [inverter_y 5]
set y6 [inverter_y 6]
hwire metal2 [expr {$y5 - 0.1}] $jumper_x $inverter_mid
via via2 $jumper_x [expr {$y5 - 0.1}]
vwire metal3 $jumper_x [expr {$y5 - 0.1}] [expr {$y6 + 0.56}]
via via2 $jumper_x [expr {$y6 + 0.56}]
hwire metal2 [expr {$y6 + 0.56}] $jumper_x $inverter_mid

# ------------------------------------------------------------------------------
# Wells and taps
# ------------------------------------------------------------------------------
# One n-well holds the inverter pfets and the driver pfets, tied to vdd by a
# single tap line that also carries vdd on metal1.
rect nwell 0.15 [expr {[inverter_y 0] - 1.0}] 2.2 [expr {[driver_y 0] - 0.6}]
rect nwell 1.2 [expr {[driver_y 0] - 0.8}] [expr {$slow_p + 6.5}] [expr {[driver_y 5] + 0.9}]
tap_line nsc nsd $vdd_x [expr {[inverter_y 0] - 0.6}] [expr {[driver_y 5] + 0.5}]

box values ${ring_w}um ${ring_s}um ${ring_e}um ${ring_n}um
sky130::subconn_guard_draw
mcon_line [expr {$ring_w - 0.085}] [expr {$ring_s + 0.3}] [expr {$ring_w + 0.085}] [expr {$ring_n - 0.3}]
mcon_line [expr {$ring_e - 0.085}] [expr {$ring_s + 0.3}] [expr {$ring_e + 0.085}] [expr {$ring_n - 0.3}]
mcon_line [expr {$ring_w + 0.3}] [expr {$ring_s - 0.085}] [expr {$ring_e - 0.3}] [expr {$ring_s + 0.085}] horz

# The driver nfets lie more than 15 um from the ring, so a tap row on vss runs
# from the n-well to the east ring under the driver rows.
tap_row psc psd [expr {[driver_y 0] - 1.3}] 2.6 $ring_e

# ------------------------------------------------------------------------------
# Ports and named nets
# ------------------------------------------------------------------------------
set vdd_y [expr {([driver_y 1] + [driver_y 2]) / 2.0}]
via via1 $vdd_x $vdd_y
hwire metal2 $vdd_y $edge_w $vdd_x

set ports [list \
    vr    metal1 $vr_x [expr {$ring_n + 0.2}] \
    vss   metal1 $ring_w 1.0 \
    vdd   metal2 [expr {$edge_w + 0.2}] $vdd_y]
for {set k 0} {$k < 6} {incr k} {
    lappend ports trim$k metal2 [expr {$edge_w + 0.2}] [expr {[inverter_y $k] + 0.56}]
}
set index 0
foreach {name layer x y} $ports {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make [incr index]
}
foreach {name layer x y} $labels {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
gds write gb_rdeg
quit -noprompt
