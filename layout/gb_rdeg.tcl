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
# centred on the origin except for a pfet with gate contacts on one side only,
# whose box sits 0.085 um off centre, away from the contacts.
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
# the bottom, with the switch row and the drivers between them. The string
# runs from vr at the east end of the top row to its west end, down to the
# trim row, and east to vss, so the segment nodes face the switches.
set slot0        6.2
set pitch        1.89
set head_hw      0.655
set head_in      2.475
set head_out     4.58

set trim_y       0.0
set switch_y     11.05
set tap_y        16.9
set fixed_y      22.2

# p-tap ring on vss
set ring_w       -1.9
set ring_e       57.05
set ring_s       -5.5
set ring_n       [expr {$fixed_y + 5.5}]

# driver rows at the west of the switches, ports at the west edge
set row_y0       6.4
set row_dy       1.4
set inverter_n   -0.4
set inverter_p   1.75
set inverter_mid 0.675
set vdd_x        3.05
set jump_x       4.1
set slow_p       5.825
set slow_n       14.0
set edge_w       -2.2

# switch k sits at 53.2 - 5k, switch 0 at the east end above the vss end of
# the string
proc switch_x {k} {
    expr {53.2 - 5.0 * $k}
}

proc slot_x {slot} {
    expr {$::slot0 + $slot * $::pitch}
}

proc row_y {row} {
    expr {$::row_y0 + $row * $::row_dy}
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

# n25 from the fixed row's west unit down to f26, on metal2 over the slow
# pfets, where no driver wire runs on metal2
heads fixed south 1 1
heads trim north 1 1
set n25_x [slot_x 1]
set n25_lane 6.0
foreach row {fixed trim} {
    set y [head_y $row [expr {$row eq "fixed" ? "south" : "north"}]]
    via via1 $n25_x $y
    hwire metal2 $y $n25_lane $n25_x
}
vwire metal2 $n25_lane [head_y trim north] [head_y fixed south]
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
        rect metal1 [expr {$ring_w - 0.115}] [expr {$y - 1.05}] [slot_x 0] [expr {$y + 1.05}]
        rect metal1 [slot_x 26] [expr {$y - 1.05}] [expr {$ring_e + 0.115}] [expr {$y + 1.05}]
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
# Drivers
# ------------------------------------------------------------------------------
# Seven rows, each with an inverter at the west (nfet on the ring, pfet on
# the vdd tap line) and from row 1 up the slow inverter of one switch (pfet
# beside the tap line, nfet east of it). Row 0 turns trim5 into inv5 for the
# buffer of row 1, which drives gate5; rows 2 to 6 take trim4 to trim0. The
# gate contacts face south, so the drain pads of row 0 meet the gate bar of
# row 1 on metal1.
set row_bit  {5 5 4 3 2 1 0}

# pad and gate bar heights, common to both kinds of device
set pad_lo   -0.03
set pad_hi   0.365
set bar_lo   -0.465
set bar_hi   -0.215
set pad_dy   [expr {($pad_lo + $pad_hi) / 2.0}]
set bar_dy   [expr {($bar_lo + $bar_hi) / 2.0}]
set joint_x  [expr {($slow_p + 2.26 + $slow_n - 5.26) / 2.0}]
set vss_x    [expr {$slow_n + 5.53}]

proc row_rect {layer x1 x2 y lo hi} {
    rect $layer $x1 [expr {$y + $lo}] $x2 [expr {$y + $hi}]
}

for {set row 0} {$row < 7} {incr row} {
    set y [row_y $row]
    set k [lindex $row_bit $row]
    set first [expr {$row == 1 ? "xbuf" : "xin"}]
    place nfet_01v8 ${first}n$k $inverter_n $y {w 0.42 l 1 topc 0}
    place pfet_01v8 ${first}p$k $inverter_p $y {w 0.42 l 1 topc 0} -0.085

    # vss from the ring, vdd to the tap line, output between the drains
    row_rect metal1 $ring_w [expr {$inverter_n - 0.53}] $y $pad_lo $pad_hi
    row_rect metal1 [expr {$inverter_p + 0.53}] [expr {$vdd_x + 0.1}] $y $pad_lo $pad_hi
    row_rect metal1 [expr {$inverter_n + 0.53}] [expr {$inverter_p - 0.53}] $y $pad_lo $pad_hi
    row_rect metal1 [expr {$inverter_n - 0.48}] [expr {$inverter_p + 0.48}] $y $bar_lo $bar_hi
    set output [expr {$row == 0 ? "inv5" : $row == 1 ? "buf5" : "inv$k"}]
    lappend labels $output metal1 [expr {$inverter_mid - 0.3}] [expr {$y + $pad_dy}]

    # port input on metal2 from the west edge
    if {$row != 1} {
        via via1 $inverter_n [expr {$y + $bar_dy}]
        hwire metal2 [expr {$y + $bar_dy}] $edge_w $inverter_n
    }
    if {$row == 0} {
        continue
    }

    place pfet_01v8 xslowp$k $slow_p $y {w 0.42 l 4 topc 0} -0.085
    place nfet_01v8 xslown$k $slow_n $y {w 0.42 l 10 topc 0}
    row_rect metal1 [expr {$vdd_x - 0.1}] [expr {$slow_p - 2.03}] $y $pad_lo $pad_hi
    row_rect metal1 [expr {$slow_n + 5.03}] [expr {$vss_x + 0.13}] $y $pad_lo $pad_hi

    # inverter output over the tap line to the slow gate bar
    row_rect metal1 [expr {$slow_p - 1.98}] [expr {$slow_n + 4.98}] $y $bar_lo $bar_hi
    via via1 $inverter_mid [expr {$y + $pad_dy}]
    hwire metal2 [expr {$y + $pad_dy}] $inverter_mid $jump_x
    vwire metal2 $jump_x [expr {$y + $pad_dy}] [expr {$y + $bar_dy}]
    via via1 $jump_x [expr {$y + $bar_dy}]

    # gate k from the drains east on metal2 to the east strap of switch k,
    # passing over the switches of the higher bits
    row_rect metal1 [expr {$slow_p + 2.03}] [expr {$slow_n - 5.03}] $y $pad_lo $pad_hi
    lappend labels gate$k metal1 $joint_x [expr {$y + $pad_dy}]
    set strap_x [expr {[switch_x $k] + 2.38}]
    via via1 $joint_x [expr {$y + $pad_dy}]
    hwire metal2 [expr {$y + $pad_dy}] $joint_x $strap_x
    via via1 $strap_x [expr {$y + $pad_dy}]
}

# row 0's drains up to row 1's gate bar
rect metal1 [expr {$inverter_mid - 0.175}] [expr {[row_y 0] + 0.1}] \
    [expr {$inverter_mid + 0.175}] [expr {[row_y 1] - 0.3}]

# slow nfet sources up to the tap row
vwire metal1 $vss_x [expr {[row_y 1] + $pad_lo}] $tap_y 0.26

# ------------------------------------------------------------------------------
# Gate capacitors
# ------------------------------------------------------------------------------
# Five MIMs sit over the fixed row and one over the drivers, so that every
# unit of the trim row sees the same layers above it. All bottom plates
# (metal3) are vss, tied by a via2 between the capm and the cell's contact
# strip. Each top plate is reached on metal4 from a metal3 island on its gate
# lane, which Magic holds 1.34 um from every capm.
proc mim {name x0 y0 {flip 0}} {
    box values 0 0 0 0
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 10 l 10}]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
    select cell $name
    if {$flip} {
        sideways
    }
    set bbox [select bbox]
    move e [expr {$x0 - [lindex $bbox 0] / 200.0}]um
    move n [expr {$y0 - [lindex $bbox 1] / 200.0}]um
    select clear
}

proc via3 {x y} {
    box values [expr {$x - 0.16}]um [expr {$y - 0.16}]um [expr {$x + 0.16}]um [expr {$y + 0.16}]um
    sky130::via3_draw
}

# via2 on the lane, via3 0.45 um east of it
proc island {x y} {
    via via2 $x $y
    via3 [expr {$x + 0.45}] $y
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.2}] [expr {$x + 0.66}] [expr {$y + 0.2}]
}

proc lane_y {k} {
    expr {[row_y [expr {$k == 5 ? 1 : 6 - $k}]] + $::pad_dy}
}

# The cell's 11.86 um plates (capm, then 1.66 um to the end of the contact
# strip) abut in a row of five, gate4 at the west end.
set plate_w    11.86
set plate_h    10.4
set tier_x     -2.35
set tier_y     [expr {$fixed_y - $plate_h / 2.0}]
set drivers_x  -2.35
set drivers_y  5.3
set tier_gate  {4 3 2 1 0}
set islands    {5 10.9 4 11.8 3 15.0 2 26.4 1 38.3 0 50.1}

for {set i 0} {$i < 5} {incr i} {
    set k [lindex $tier_gate $i]
    set x0 [expr {$tier_x + $i * $plate_w}]
    mim xcgate$k $x0 $tier_y
    set tie_x [expr {$x0 + 10.78}]
    via via2 $tie_x [expr {$tier_y + 0.3}]
    vwire metal2 $tie_x $tap_y [expr {$tier_y + 0.3}]
    via via1 $tie_x $tap_y
}

# gate5's cell is mirrored, so that its contact strip faces the ring
mim xcgate5 $drivers_x $drivers_y 1
set tie_y [expr {[row_y 3] + 0.36}]
via via1 $ring_w $tie_y
via via2 [expr {$ring_w + 0.63}] $tie_y
hwire metal2 $tie_y $ring_w [expr {$ring_w + 0.63}]

# top plates: straight up from the islands of gates 0 to 3, gate4 around
# the plate over the drivers, gate5 west onto it
foreach {k x} $islands {
    island $x [lane_y $k]
}
foreach k {0 1 2 3} {
    vwire metal4 [expr {[dict get $islands $k] + 0.45}] [lane_y $k] [expr {$tier_y + 1.0}] 0.4
}
set gate4_x [expr {[dict get $islands 4] + 0.45}]
set gate4_jog 16.3
set gate4_top 7.3
vwire metal4 $gate4_x [lane_y 4] $gate4_jog 0.4
hwire metal4 $gate4_jog $gate4_top $gate4_x 0.4
vwire metal4 $gate4_top $gate4_jog [expr {$tier_y + 1.0}] 0.4
hwire metal4 [lane_y 5] 8.3 [expr {[dict get $islands 5] + 0.45}] 0.4

# ------------------------------------------------------------------------------
# Wells and taps
# ------------------------------------------------------------------------------
# One n-well holds every pfet, tied to vdd by the tap line between the two
# pfet columns, which also carries vdd on metal1.
rect nwell [expr {$inverter_p - 0.97}] [expr {[row_y 0] - 0.53}] \
    [expr {$slow_p + 2.47}] [expr {[row_y 6] + 1.35}]
tap_line nsc nsd $vdd_x [expr {[row_y 0] - 0.3}] [expr {[row_y 6] + 1.15}]

box values ${ring_w}um ${ring_s}um ${ring_e}um ${ring_n}um
sky130::subconn_guard_draw
mcon_line [expr {$ring_w - 0.085}] [expr {$ring_s + 0.3}] [expr {$ring_w + 0.085}] [expr {$ring_n - 0.3}]
mcon_line [expr {$ring_e - 0.085}] [expr {$ring_s + 0.3}] [expr {$ring_e + 0.085}] [expr {$ring_n - 0.3}]
mcon_line [expr {$ring_w + 0.3}] [expr {$ring_s - 0.085}] [expr {$ring_e - 0.3}] [expr {$ring_s + 0.085}] horz

# The switches and slow nfets lie more than 15 um from the ring, so a tap row
# runs between the switch row and the fixed row, and carries vss on metal1
# for the slow nfets and the plates.
tap_row psc psd $tap_y $ring_w $ring_e
mcon_line [expr {$ring_w + 0.3}] [expr {$tap_y - 0.085}] [expr {$ring_e - 0.3}] [expr {$tap_y + 0.085}] horz
hwire metal1 $tap_y $ring_w $ring_e 0.23

# ------------------------------------------------------------------------------
# Ports and named nets
# ------------------------------------------------------------------------------
set vdd_y [expr {[row_y 6] + 0.95}]
via via1 $vdd_x $vdd_y
hwire metal2 $vdd_y $edge_w $vdd_x

set ports [list \
    vr    metal1 $vr_x [expr {$ring_n + 0.2}] \
    vss   metal1 $ring_w 1.0 \
    vdd   metal2 [expr {$edge_w + 0.2}] $vdd_y]
for {set k 0} {$k < 6} {incr k} {
    set row [expr {$k == 5 ? 0 : 6 - $k}]
    lappend ports trim$k metal2 [expr {$edge_w + 0.2}] [expr {[row_y $row] + $bar_dy}]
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
