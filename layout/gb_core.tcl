# ------------------------------------------------------------------------------
# gb_core.tcl   Layout of the core pair, mirror and capacitors
# ------------------------------------------------------------------------------
# Coordinates are in microns. The start-up cell is renamed rather than loaded,
# so that a gb_core.mag left in the build folder is never read back.
cellname rename (UNNAMED) gb_core
load gb_core

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# cut area with its two metals grown past it, wider at the ends
proc via {cut x1 y1 x2 y2} {
    array set metals {mcon {m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}}
    array set side   {mcon 0.03 via1 0.06 via2 0.065 via3 0.065}
    array set end    {mcon 0.06 via1 0.09 via2 0.09 via3 0.1}
    foreach layer $metals($cut) {
        rect $layer [expr {$x1 - $side($cut)}] [expr {$y1 - $end($cut)}] \
            [expr {$x2 + $side($cut)}] [expr {$y2 + $end($cut)}]
    }
    rect $cut $x1 $y1 $x2 $y2
}

# square via centred on a point
proc via_at {cut x y {size 0.3}} {
    set h [expr {$size / 2.0}]
    via $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# vertical and horizontal wires given by centre line and width
proc vwire {layer x y1 y2 {width 0.6}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc hwire {layer y x1 x2 {width 0.6}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# place a kit device centred on (x, y), turned clockwise by turn degrees
proc device {name type x y settings {turn 0}} {
    set params [sky130::${type}_defaults]
    foreach {key value} $settings {
        dict set params $key $value
    }
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$params
    select cell $name
    if {$turn != 0} {
        clockwise $turn
    }
    set bounds [select bbox]
    set width  [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}]
    set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]
    move to [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]]
    select clear
    return [list [expr {$width / 2.0}] [expr {$height / 2.0}]]
}

# x of diffusion k and of gate i in a device of nf fingers at pitch l + 0.29
proc diff_x {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

proc gate_x {x l nf i} {
    return [expr {$x + ($i + 0.5 - $nf / 2.0) * ($l + 0.29)}]
}

# via1 on a contact strip, centred at height y
proc strip_via {x y {height 0.6}} {
    set h [expr {$height / 2.0}]
    via via1 [expr {$x - 0.13}] [expr {$y - $h}] [expr {$x + 0.13}] [expr {$y + $h}]
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
set height     66.1
set centre     47.465
set pair_y     20.0
set well_left  18.375
set well_right 76.555
set dnw_margin 1.53

# bottom channel
set vr_y1  0.0
set vr_y2  1.5
set vss_y1 2.5
set vss_y2 4.0

# top channel
set vgn_y1 34.6
set vgn_y2 35.6
set da_y1  36.2
set da_y2  37.2
set vg_y1  37.8
set vg_y2  38.8

# mirror rows
set main_x    102.285
set main_y    41.32
set cascode_y 47.2
set sa_y      51.5
set sb_y      52.3
set switch_y  55.5
set cap_y     39.2

# rails and risers
set vdd_rail   199.5
set vss_riser  138.0
set vgn_riser  148.0
set vg_riser   30.0

# ------------------------------------------------------------------------------
# Core pair
# ------------------------------------------------------------------------------
# One isolated p-well a device group: [M2a M2b] [M1] [M2c M2d]. Both ends of
# every well are source, so the end fingers are dummies with gate, drain and
# source on the well's own body net, and LVS drops them.
set pair_settings {w 22 l 1 guard 1 topc 1 botc 1 viagl 100 viagr 100}

proc pair_well {name x nf body drain drain_stubs gate_stubs source_stubs} {
    global pair_settings pair_y dnw_margin
    global vgn_y1 vgn_y2 da_y1 da_y2 vg_y1 vg_y2 vr_y1 vr_y2 vss_y1 vss_y2
    set half [device $name sky130_fd_pr__nfet_01v8 $x $pair_y \
        [concat $pair_settings nf $nf]]
    set half_x [lindex $half 0]
    set half_y [lindex $half 1]
    set ring_x [expr {$half_x - 0.265}]
    set pad_y  [expr {$pair_y + 11.275}]

    # deep n-well with its n-well ring
    set x1 [expr {$x - $half_x - $dnw_margin}]
    set x2 [expr {$x + $half_x + $dnw_margin}]
    set y1 [expr {$pair_y - $half_y - $dnw_margin}]
    set y2 [expr {$pair_y + $half_y + $dnw_margin}]
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::deep_nwell_draw
    rect mcon [expr {$x1 + 0.5}] [expr {$y2 + 0.03 - 0.085}] \
        [expr {$x2 - 0.5}] [expr {$y2 + 0.03 + 0.085}]

    # gate line over the top contacts of the active fingers
    set first [gate_x $x 1 $nf 1]
    set last  [gate_x $x 1 $nf [expr {$nf - 2}]]
    rect m1 [expr {$first - 0.48}] [expr {$pad_y - 0.115}] \
        [expr {$last + 0.48}] [expr {$pad_y + 0.115}]

    # end dummies: gate on the outer source contact
    foreach {finger outer} [list 0 0 [expr {$nf - 1}] $nf] {
        set gx [gate_x $x 1 $nf $finger]
        set sx [diff_x $x 1 $nf $outer]
        rect m1 [expr {min($gx, $sx) - 0.48}] [expr {$pad_y - 0.115}] \
            [expr {max($gx, $sx) + 0.48}] [expr {$pad_y + 0.115}]
        rect m1 [expr {$sx - 0.115}] [expr {$pair_y + 10.9}] \
            [expr {$sx + 0.115}] [expr {$pad_y + 0.115}]
    }

    # drain bus
    set bus_y [expr {$pair_y + 4.25}]
    hwire m2 $bus_y [expr {[diff_x $x 1 $nf 2] - 0.3}] \
        [expr {[diff_x $x 1 $nf [expr {$nf - 2}]] + 0.3}] 1.5
    for {set k 2} {$k < $nf} {incr k 2} {
        strip_via [diff_x $x 1 $nf $k] $bus_y 1.2
    }

    # source bus, tied to the p-tap ring at both sides
    set bus_y [expr {$pair_y - 4.25}]
    hwire m2 $bus_y [expr {$x - $ring_x - 0.3}] [expr {$x + $ring_x + 0.3}] 1.5
    for {set k 1} {$k < $nf} {incr k 2} {
        strip_via [diff_x $x 1 $nf $k] $bus_y 1.2
    }
    foreach k [list 0 $nf] {
        strip_via [diff_x $x 1 $nf $k] $bus_y 1.2
    }
    foreach side {-1 1} {
        strip_via [expr {$x + $side * $ring_x}] $bus_y 1.2
    }

    # gate stubs to vgn
    foreach i $gate_stubs {
        set gx [gate_x $x 1 $nf $i]
        rect m1 [expr {$gx - 0.3}] [expr {$pad_y - 0.115}] \
            [expr {$gx + 0.3}] [expr {$pad_y + 0.425}]
        via via1 [expr {$gx - 0.13}] [expr {$pad_y + 0.025}] \
            [expr {$gx + 0.13}] [expr {$pad_y + 0.285}]
        vwire m2 $gx [expr {$pad_y - 0.1}] $vgn_y2
        via_at via2 $gx [expr {($vgn_y1 + $vgn_y2) / 2.0}] 0.4
    }

    # drain stubs to da or vg
    if {$drain eq "da"} {
        set top_y1 $da_y1
        set top_y2 $da_y2
    } else {
        set top_y1 $vg_y1
        set top_y2 $vg_y2
    }
    foreach k $drain_stubs {
        set dx [diff_x $x 1 $nf $k]
        vwire m2 $dx [expr {$pair_y + 3.5}] $top_y2
        via_at via2 $dx [expr {($top_y1 + $top_y2) / 2.0}] 0.4
    }

    # source stubs to vr or vss
    if {$body eq "vr"} {
        set bottom_y1 $vr_y1
        set bottom_y2 $vr_y2
    } else {
        set bottom_y1 $vss_y1
        set bottom_y2 $vss_y2
    }
    foreach k $source_stubs {
        set sx [diff_x $x 1 $nf $k]
        vwire m2 $sx $bottom_y1 [expr {$pair_y - 3.5}]
        via_at via2 $sx [expr {($bottom_y1 + $bottom_y2) / 2.0}] 0.4
    }
    return [list $x1 $y1 $x2 $y2]
}

set dnw_left   [pair_well m2ab $well_left  18 vr  vg {6 12} {3 14} {5 13}]
set dnw_centre [pair_well m1   $centre     10 vss da {4 6}  {1 8}  {3 7}]
set dnw_right  [pair_well m2cd $well_right 18 vr  vg {6 12} {3 14} {5 13}]

# deep n-well rings on vdd
set ring_y [expr {[lindex $dnw_left 3] + 0.03}]
hwire m1 $ring_y [expr {[lindex $dnw_left 0] - 0.4}] [expr {$vdd_rail + 0.9}] 0.29
via_at via1 $vdd_rail $ring_y 0.3
rect m1 [expr {$vdd_rail - 0.3}] [expr {$ring_y - 0.25}] [expr {$vdd_rail + 0.9}] [expr {$ring_y + 0.25}]

# substrate ties on vss between the deep n-wells
foreach {gap_left gap_right} [list [lindex $dnw_left 2] [lindex $dnw_centre 0] \
        [lindex $dnw_centre 2] [lindex $dnw_right 0]] {
    set gx [expr {($gap_left + $gap_right) / 2.0}]
    box values [um [expr {$gx - 0.25}]] [um 7.0] [um [expr {$gx + 0.25}]] [um 32.0]
    sky130::subconn_draw
    rect mcon [expr {$gx - 0.25}] 7.2 [expr {$gx + 0.25}] 31.8
    rect m1 [expr {$gx - 0.35}] $vss_y1 [expr {$gx + 0.35}] 31.9
    via_at via1 $gx [expr {($vss_y1 + $vss_y2) / 2.0}] 0.4
    via_at via2 $gx [expr {($vss_y1 + $vss_y2) / 2.0}] 0.4
}

# ------------------------------------------------------------------------------
# Channels and rails
# ------------------------------------------------------------------------------
# Channels run on met3 below the mirror rows. Risers on met2 cross the mains
# row between its drain contacts.
rect m3 6.0   $vr_y1  89.0  $vr_y2
rect m3 0.0   $vss_y1 [expr {$vss_riser + 0.5}] $vss_y2
rect m3 0.0   $vgn_y1 [expr {$vgn_riser + 0.5}] $vgn_y2
rect m3 0.0   $da_y1  175.0 $da_y2
rect m3 13.5  $vg_y1  192.0 $vg_y2

vwire m2 $vdd_rail [expr {$ring_y - 0.5}] $height 2.0

# ------------------------------------------------------------------------------
# Mirror mains
# ------------------------------------------------------------------------------
# One row of ten 2 um fingers, D A A B B B B A A D. Diffusions from the left:
# vdd vdd sa vdd sb vdd sb vdd sa vdd vdd. Gates are contacted at the bottom
# only, so the vdd contacts reach the top ring straight up on met1.
set main_l       20
set main_fingers 10
device mains sky130_fd_pr__pfet_01v8 $main_x $main_y \
    [list w 2 l $main_l nf $main_fingers guard 1 topc 0 botc 1 viagt 100]
set strip_y1  [expr {$main_y - 0.82}]
set strip_y2  [expr {$main_y + 1.18}]
set strip_mid [expr {($strip_y1 + $strip_y2) / 2.0}]
set gate_y1   [expr {$main_y - 1.255}]
set gate_y2   [expr {$main_y - 1.025}]
set main_ring [expr {$main_y + 1.655}]

proc main_diff {k} {
    global main_x main_l main_fingers
    return [diff_x $main_x $main_l $main_fingers $k]
}

# gate line on vg over fingers 1 to 8
rect m1 [expr {[main_diff 1] + 0.165}] $gate_y1 [expr {[main_diff 8] + 20.125}] $gate_y2
via_at via1 $vg_riser [expr {$main_y - 1.205}] 0.26
vwire m2 $vg_riser [expr {($vg_y1 + $vg_y2) / 2.0}] [expr {$main_y - 0.985}] 0.4
via_at via2 $vg_riser [expr {($vg_y1 + $vg_y2) / 2.0}] 0.4

# end dummies: gate on the outer vdd contact
rect m1 [expr {[main_diff 0] - 0.115}] $gate_y1 [expr {[main_diff 0] + 0.4}] [expr {$strip_y1 + 0.1}]
rect m1 [expr {[main_diff 10] - 0.4}] $gate_y1 [expr {[main_diff 10] + 0.115}] [expr {$strip_y1 + 0.1}]

# vdd contacts up to the ring
foreach k {0 1 3 5 7 9 10} {
    set dx [main_diff $k]
    rect m1 [expr {$dx - 0.115}] [expr {$strip_y2 - 0.1}] [expr {$dx + 0.115}] [expr {$main_ring - 0.1}]
}
via_at via1 $vdd_rail $main_ring 0.26

# drains up to the sa and sb buses
foreach {k bus_y} [list 2 $sa_y 8 $sa_y 4 $sb_y 6 $sb_y] {
    set dx [main_diff $k]
    strip_via $dx $strip_mid 1.2
    vwire m2 $dx $strip_mid [expr {$bus_y + 0.3}]
    via_at via1 $dx $bus_y 0.26
}

# ------------------------------------------------------------------------------
# Cascodes
# ------------------------------------------------------------------------------
# Each cascode sits below its power-down switch, so that the drain riser runs
# straight from the switch through the cascode down to its channel.
set cascode_a 175.25
set cascode_b 192.25
foreach {name x} [list casa $cascode_a casb $cascode_b] {
    device $name sky130_fd_pr__pfet_01v8_lvt $x $cascode_y \
        {w 5 l 1 nf 1 guard 1 topc 1 botc 1 viagb 100}
    rect nwell [expr {$x - 1.48}] [expr {$main_ring - 0.3}] \
        [expr {$x + 1.48}] [expr {$cascode_y - 3.4}]
    rect m1 [expr {$x - 0.3}] [expr {$main_ring - 0.1}] \
        [expr {$x + 0.3}] [expr {$cascode_y - 3.33 + 0.1}]
    strip_via [expr {$x - 0.645}] [expr {$cascode_y - 1.0}] 1.2
    strip_via [expr {$x + 0.645}] [expr {$cascode_y + 1.0}] 1.2
}

# sources up to the buses
foreach {x bus_y} [list $cascode_a $sa_y $cascode_b $sb_y] {
    set sx [expr {$x + 0.645}]
    vwire m2 $sx [expr {$cascode_y + 1.0}] [expr {$bus_y + 0.3}]
    via_at via1 $sx $bus_y 0.26
}

# sa and sb buses
hwire m1 $sa_y [expr {[main_diff 2] - 0.3}] [expr {$cascode_a + 0.945}] 0.3
hwire m1 $sb_y [expr {[main_diff 4] - 0.3}] [expr {$cascode_b + 0.945}] 0.3

# vcp over both top gate contacts, out at the top edge
set vcp_pad [expr {$cascode_y + 2.82}]
set vcp_x   [expr {$cascode_b + 2.0}]
rect m1 [expr {$cascode_a - 0.48}] [expr {$vcp_pad - 0.115}] \
    [expr {$vcp_x + 0.19}] [expr {$vcp_pad + 0.115}]
via_at via1 $vcp_x $vcp_pad 0.26
vwire m2 $vcp_x [expr {$vcp_pad - 0.2}] $height

# ------------------------------------------------------------------------------
# Release clamps
# ------------------------------------------------------------------------------
# In the substrate left of the switches, with their rings on vss. The drains
# drop to the mains ring on vdd, the sources to the sa and sb buses.
set clamp_a 141.0
set clamp_b 145.5
set bus_y   [expr {$switch_y - 2.2}]
foreach {name x source_bus} [list clampa $clamp_a $sa_y clampb $clamp_b $sb_y] {
    device $name sky130_fd_pr__nfet_01v8_lvt $x $switch_y \
        {w 0.42 l 1 nf 1 guard 1 topc 1 botc 1 viagb 100}
    set dx [expr {$x - 0.645}]
    set sx [expr {$x + 0.645}]
    via_at via1 $dx $switch_y 0.26
    vwire m2 $dx $main_ring [expr {$switch_y + 0.22}]
    via_at via1 $dx $main_ring 0.26
    via_at via1 $sx $switch_y 0.26
    vwire m2 $sx $source_bus [expr {$switch_y + 0.22}]
    via_at via1 $sx $source_bus 0.26
    rect m1 [expr {$x - 0.3}] [expr {$bus_y - 0.1}] \
        [expr {$x + 0.3}] [expr {$switch_y - 0.995 + 0.1}]
}

# gates on vgn
set clamp_pad [expr {$switch_y + 0.485}]
rect m1 [expr {$clamp_a - 0.48}] [expr {$clamp_pad - 0.115}] \
    [expr {$vgn_riser + 0.19}] [expr {$clamp_pad + 0.115}]
via_at via1 $vgn_riser $clamp_pad 0.26
vwire m2 $vgn_riser [expr {($vgn_y1 + $vgn_y2) / 2.0}] [expr {$clamp_pad + 0.22}]
via_at via2 $vgn_riser [expr {($vgn_y1 + $vgn_y2) / 2.0}] 0.4

# ------------------------------------------------------------------------------
# Power-down switches
# ------------------------------------------------------------------------------
# Each source is tied to its own ring on li. The rings reach vss or vdd on
# met1 buses below the row, and pd runs over the top gate contacts.
set pd_y  [expr {$switch_y + 0.8}]
set pdb_y [expr {$switch_y + 2.6}]

# name, device, centre, size, gate contact, ring and ring side from centre
set switches [list \
    pdvgn sky130_fd_pr__nfet_01v8 160.0 [expr {$switch_y + 0.25}] {w 0.5 l 20} 0.525 1.035 10.715 \
    pdda  sky130_fd_pr__nfet_01v8 175.0 $switch_y {w 1 l 0.5} 0.775 1.285 0.965 \
    invn  sky130_fd_pr__nfet_01v8 181.0 $switch_y {w 1 l 0.5} 0.775 1.285 0.965 \
    invp  sky130_fd_pr__pfet_01v8 187.0 $switch_y {w 1 l 0.5} 0.82  1.33  0.965 \
    pdvg  sky130_fd_pr__pfet_01v8 192.0 $switch_y {w 1 l 0.5} 0.82  1.33  0.965]
foreach {name type x y size pad ring ring_x} $switches {
    device $name $type $x $y [concat $size {nf 1 guard 1 topc 1 botc 1 viagb 100}]
    set l [dict get $size l]
    set source [diff_x $x $l 1 1]
    rect li [expr {$source - 0.085}] [expr {$y - 0.15}] \
        [expr {$x + $ring_x + 0.085}] [expr {$y + 0.15}]
    rect m1 [expr {$x - 0.3}] [expr {$bus_y - 0.1}] \
        [expr {$x + 0.3}] [expr {$y - $ring + 0.1}]
    set drain($name) [diff_x $x $l 1 0]
    set centre_y($name) $y
    set switch_x($name) $x
    set pad_y($name) [expr {$y + $pad}]
}
rect nwell [expr {$switch_x(invp) - 1.23}] [expr {$switch_y - 1.595}] \
    [expr {$switch_x(pdvg) + 1.23}] [expr {$switch_y + 1.595}]

# supply buses
hwire m1 $bus_y [expr {$vss_riser - 0.3}] [expr {$switch_x(invn) + 1.2}] 0.4
via_at via1 $vss_riser $bus_y 0.26
vwire m2 $vss_riser [expr {($vss_y1 + $vss_y2) / 2.0}] [expr {$bus_y + 0.3}]
via_at via2 $vss_riser [expr {($vss_y1 + $vss_y2) / 2.0}] 0.4
hwire m1 $bus_y [expr {$switch_x(invp) - 1.0}] [expr {$vdd_rail + 1.0}] 0.4
via_at via1 $vdd_rail $bus_y 0.26

# pd over the gate contacts, out at the top edge
rect m1 [expr {$switch_x(pdvgn) - 9.98}] [expr {$pd_y - 0.14}] \
    [expr {$switch_x(invp) + 0.23}] [expr {$pd_y + 0.135}]
set pd_x 178.0
rect m1 [expr {$pd_x - 0.19}] [expr {$pd_y - 0.14}] [expr {$pd_x + 0.19}] [expr {$pd_y + 0.4}]
via via1 [expr {$pd_x - 0.13}] $pd_y [expr {$pd_x + 0.13}] [expr {$pd_y + 0.26}]
vwire m2 $pd_x [expr {$pd_y - 0.1}] $height

# drains on the switch row
foreach name {pdvgn pdda invn invp pdvg} {
    via_at via1 $drain($name) $centre_y($name) 0.26
}
hwire m2 $centre_y(pdvgn) [expr {$vgn_riser - 0.3}] [expr {$drain(pdvgn) + 0.3}]

# da and vg straight down through the cascode drains to their channels
vwire m2 $drain(pdda) [expr {($da_y1 + $da_y2) / 2.0}] [expr {$switch_y + 0.3}]
via_at via2 $drain(pdda) [expr {($da_y1 + $da_y2) / 2.0}] 0.4
vwire m2 $drain(pdvg) [expr {($vg_y1 + $vg_y2) / 2.0}] [expr {$switch_y + 0.3}]
via_at via2 $drain(pdvg) [expr {($vg_y1 + $vg_y2) / 2.0}] 0.4

# pdb from the inverter to the vg switch gate
foreach name {invn invp} {
    vwire m2 $drain($name) [expr {$switch_y - 0.3}] [expr {$pdb_y + 0.3}]
}
set gate_x $switch_x(pdvg)
set gate_y $pad_y(pdvg)
rect m1 [expr {$gate_x - 0.19}] [expr {$gate_y - 0.115}] \
    [expr {$gate_x + 0.19}] [expr {$gate_y + 0.35}]
via via1 [expr {$gate_x - 0.13}] [expr {$gate_y}] \
    [expr {$gate_x + 0.13}] [expr {$gate_y + 0.26}]
vwire m2 $gate_x [expr {$gate_y - 0.1}] [expr {$pdb_y + 0.3}]
hwire m2 $pdb_y [expr {$drain(invn) - 0.3}] [expr {$gate_x + 0.3}]

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
# Both arrays sit over the mirror rows, clear of the pair. Each is the kit's
# column turned on its side, so that its bottom plate strip faces the channels
# and its top plate is reached at the ends.
set half [device cc sky130_fd_pr__cap_mim_m3_1 25.4 [expr {$cap_y + 12.08}] \
    {w 22.3 l 22.3 nx 1 ny 2} 90]
set cc_x1 [expr {25.4 - [lindex $half 0]}]
set half [device cvg sky130_fd_pr__cap_mim_m3_1 103.2 [expr {$cap_y + 13.43}] \
    {w 25 l 25 nx 1 ny 4} 90]
set cvg_x2 [expr {103.2 + [lindex $half 0]}]
set cvg_y2 [expr {$cap_y + 2.0 * [lindex $half 1]}]

# Cc: top plate on da at the left end, bottom plate on vgn
rect m4 [expr {$cc_x1 - 0.9}] [expr {$cap_y + 1.855}] [expr {$cc_x1 + 1.5}] [expr {$cap_y + 2.855}]
rect m4 [expr {$cc_x1 - 0.9}] $da_y1 [expr {$cc_x1 - 0.4}] [expr {$cap_y + 2.855}]
via_at via3 [expr {$cc_x1 - 0.65}] [expr {($da_y1 + $da_y2) / 2.0}] 0.32
rect m4 32.74 $vgn_y1 33.26 [expr {$cap_y + 0.3}]
via_at via3 33.0 [expr {($vgn_y1 + $vgn_y2) / 2.0}] 0.32

# vg capacitor: bottom plate on vg, top plate on vdd at the right end
foreach x {60.0 120.0} {
    rect m4 [expr {$x - 0.26}] $vg_y1 [expr {$x + 0.26}] [expr {$cap_y + 0.3}]
    via_at via3 $x [expr {($vg_y1 + $vg_y2) / 2.0}] 0.32
}
set link_y [expr {$cvg_y2 - 1.2}]
rect m4 [expr {$cvg_x2 - 1.5}] [expr {$link_y - 0.8}] [expr {$vdd_rail + 0.6}] [expr {$cvg_y2 - 0.4}]
via_at via3 $vdd_rail $link_y 0.32
via_at via2 $vdd_rail $link_y 0.4

# ------------------------------------------------------------------------------
# Ports and labels
# ------------------------------------------------------------------------------
set ports [list \
    vdd  m2 [expr {$vdd_rail - 1.0}] [expr {$height - 1.0}] [expr {$vdd_rail + 1.0}] $height \
    vss  m3 0.0 $vss_y1 1.0 $vss_y2 \
    pd   m2 [expr {$pd_x - 0.3}] [expr {$height - 1.0}] [expr {$pd_x + 0.3}] $height \
    vgn  m3 0.0 $vgn_y1 1.0 $vgn_y2 \
    da   m3 0.0 $da_y1 1.0 $da_y2 \
    vg   m3 13.5 $vg_y1 14.5 $vg_y2 \
    vcp  m2 [expr {$vcp_x - 0.3}] [expr {$height - 1.0}] [expr {$vcp_x + 0.3}] $height \
    vr   m3 [expr {$centre - 1.5}] $vr_y1 [expr {$centre + 1.5}] $vr_y2]
set index 0
foreach {name layer x1 y1 x2 y2} $ports {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make [incr index]
}

# inner nets, named in the extracted netlist
set inner [list \
    sa  m1 100.0 [expr {$sa_y - 0.15}] 101.0 [expr {$sa_y + 0.15}] \
    sb  m1 100.0 [expr {$sb_y - 0.15}] 101.0 [expr {$sb_y + 0.15}] \
    pdb m2 183.0 [expr {$pdb_y - 0.3}] 184.0 [expr {$pdb_y + 0.3}]]
foreach {name layer x1 y1 x2 y2} $inner {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

select top cell
gds write gb_core
quit -noprompt
