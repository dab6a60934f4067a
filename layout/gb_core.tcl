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
# The pair fills the lower left, the mirror rows and the vg capacitor the
# upper part, and Cc the lower right over the switch row. The cascodes stand
# right of the mirror, clear of both capacitors. Small devices added later
# can go right of the cascodes or under Cc below the switch row.
set width      147.1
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

# mirror rows, the upper row sharing the lower row's top ring
set main_x     62.205
set main_y     41.32
set row_pitch  3.31
set cap_y      39.2

# right column
set jumper_a   124.6
set jumper_b   126.4
set cascode_a  128.5
set cascode_b  136.5
set cascode_y  51.5
set vcp_x      132.5

# switch row under Cc, whose plates stand at least as far from the vr wiring
# of M2cd as the vg capacitor's stand from the pair
set switch_y   26.0
set cc_x       121.4
set clamp_a    98.5
set clamp_b    101.9

# rails and risers
set vdd_rail   146.4
set vss_riser  95.7
set vgn_riser  104.0
set vg_riser   30.0
set pd_x       129.5
set vdd_link   65.3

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

# deep n-well rings on vdd, carried on to the clamp drains under Cc
set ring_y [expr {[lindex $dnw_left 3] + 0.03}]
hwire m1 $ring_y 0.1 [expr {$clamp_b - 0.3}] 0.29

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
# Channels run on met3 between the pair and the mirror. vgn runs over the top
# edge of Cc's bottom plates and joins them, and vg joins the plates of the vg
# capacitor above it.
rect m3 6.0 $vr_y1  89.0  $vr_y2
rect m3 0.0 $vss_y1 [expr {$vss_riser + 0.3}] $vss_y2
rect m3 0.0 $vgn_y1 [expr {$cc_x + 23.9}] $vgn_y2
rect m3 0.0 $da_y1  [expr {$cascode_a - 0.345}] $da_y2
rect m3 0.0 $vg_y1  [expr {$cascode_b - 0.345}] $vg_y2

proc channel_mid {name} {
    global ${name}_y1 ${name}_y2
    return [expr {([set ${name}_y1] + [set ${name}_y2]) / 2.0}]
}

vwire m2 $vdd_rail [expr {$switch_y + 1.9}] $height 1.4

# ------------------------------------------------------------------------------
# Mirror mains
# ------------------------------------------------------------------------------
# Two rows of six 2 um fingers, drawn alike: D A A B B D below and D B B A A D
# above, so that A and B share one centroid. Diffusions from the left are
# vdd vdd sa vdd sb vdd vdd below and vdd vdd sb vdd sa vdd vdd above. Gates
# are contacted at the bottom only, so the vdd contacts reach each row's top
# ring straight up on met1. The drains go on met2 tracks over the diffusions
# to two jumpers right of the rows.
set main_l       20
set main_fingers 6
set lower_y $main_y
set upper_y [expr {$main_y + $row_pitch}]

proc main_diff {k} {
    global main_x main_l main_fingers
    return [diff_x $main_x $main_l $main_fingers $k]
}

# row name, centre, and drain net with track height of diffusions 2 and 4
set rows [list \
    lower $lower_y sa [expr {$lower_y + 0.7}]  sb [expr {$lower_y - 0.35}] \
    upper $upper_y sb [expr {$upper_y + 0.7}]  sa [expr {$upper_y - 0.35}]]
foreach {row y net2 track2 net4 track4} $rows {
    device mains_$row sky130_fd_pr__pfet_01v8 $main_x $y \
        [list w 2 l $main_l nf $main_fingers guard 1 topc 0 botc 1 viagt 100]
    set strip_y1 [expr {$y - 0.82}]
    set strip_y2 [expr {$y + 1.18}]
    set gate_y1  [expr {$y - 1.255}]
    set gate_y2  [expr {$y - 1.025}]
    set ring     [expr {$y + 1.655}]

    # gate line on vg over fingers 1 to 4
    rect m1 [expr {[main_diff 1] + 0.165}] $gate_y1 [expr {[main_diff 4] + 20.125}] $gate_y2
    via_at via1 $vg_riser [expr {$y - 1.14}] 0.26

    # end dummies: gate on the outer vdd contact
    rect m1 [expr {[main_diff 0] - 0.115}] $gate_y1 [expr {[main_diff 0] + 0.4}] [expr {$strip_y1 + 0.1}]
    rect m1 [expr {[main_diff 6] - 0.4}] $gate_y1 [expr {[main_diff 6] + 0.115}] [expr {$strip_y1 + 0.1}]

    # vdd contacts up to the ring, which reaches the left riser
    foreach k {0 1 3 5 6} {
        set dx [main_diff $k]
        rect m1 [expr {$dx - 0.115}] [expr {$strip_y2 - 0.1}] [expr {$dx + 0.115}] [expr {$ring - 0.1}]
    }
    rect m1 0.1 [expr {$ring - 0.115}] 1.0 [expr {$ring + 0.115}]

    # drains onto their tracks, which run to the jumpers
    foreach {k net track} [list 2 $net2 $track2 4 $net4 $track4] {
        set dx [main_diff $k]
        strip_via $dx $track
        set jumper [expr {$net eq "sa" ? $jumper_a : $jumper_b}]
        hwire m2 $track [expr {$dx - 0.3}] [expr {$jumper + 0.15}] 0.3
        via_at via1 $jumper $track 0.26
    }
}

# vdd riser at the left edge, from the deep n-well ring up to the vg plate link
vwire m1 0.4 [expr {$ring_y - 0.145}] [expr {$vdd_link + 0.3}] 0.6

# vg riser from its channel to both gate lines, over finger 1 where no track runs
vwire m2 $vg_riser [channel_mid vg] [expr {$upper_y - 0.92}] 0.4
via_at via2 $vg_riser [channel_mid vg] 0.4

# ------------------------------------------------------------------------------
# Cascodes
# ------------------------------------------------------------------------------
# The jumpers carry sa and sb from the tracks up to the cascode sources and
# down to the clamps. The drains drop straight down on met2, da to its channel
# and vg through its channel to the vg switch below.
foreach {name x bottom} [list casa $cascode_a [expr {$da_y1 - 0.1}] \
        casb $cascode_b $switch_y] {
    device $name sky130_fd_pr__pfet_01v8_lvt $x $cascode_y \
        {w 5 l 1 nf 1 guard 1 topc 1 botc 1 viagb 100}
    set dx [expr {$x - 0.645}]
    strip_via $dx [expr {$cascode_y - 1.6}]
    vwire m2 $dx $bottom [expr {$cascode_y - 1.3}]
}
via_at via2 [expr {$cascode_a - 0.645}] [channel_mid da] 0.4
via_at via2 [expr {$cascode_b - 0.645}] [channel_mid vg] 0.4

# sources from the jumpers
foreach {x jumper y} [list $cascode_a $jumper_a [expr {$cascode_y + 1.0}] \
        $cascode_b $jumper_b [expr {$cascode_y + 1.9}]] {
    set sx [expr {$x + 0.645}]
    strip_via $sx $y
    via_at via1 $jumper $y 0.26
    hwire m2 $y [expr {$jumper - 0.15}] [expr {$sx + 0.15}] 0.3
}

# rings to the vdd rail
set ring_cascode [expr {$cascode_y - 3.33}]
hwire m1 $ring_cascode [expr {$cascode_a - 1.19}] [expr {$vdd_rail + 0.6}] 0.23
via_at via1 $vdd_rail $ring_cascode 0.26

# vcp over both top gate contacts, out at the top edge
set vcp_pad [expr {$cascode_y + 2.82}]
hwire m1 $vcp_pad [expr {$cascode_a - 0.48}] [expr {$cascode_b + 0.48}] 0.23
via_at via1 $vcp_x $vcp_pad 0.26
vwire m2 $vcp_x [expr {$vcp_pad - 0.2}] $height 0.4

# ------------------------------------------------------------------------------
# Switch row
# ------------------------------------------------------------------------------
# Clamps and power-down switches stand in one row under Cc. Each source is
# tied to its own ring on li, and the rings reach the vss and vdd buses
# above the row. pd runs under the bottom gate contacts and leaves at the
# bottom edge, and pdb runs below the row.
set bus_y  [expr {$switch_y + 2.2}]
set sb_y   [expr {$switch_y + 3.2}]
set sa_y   [expr {$switch_y + 4.0}]
set pd_y   [expr {$switch_y - 0.8}]
set pdb_y  [expr {$switch_y - 2.6}]

# name, device, centre, size, gate contact, ring and ring side from centre
set switches [list \
    pdvgn sky130_fd_pr__nfet_01v8 115.8  [expr {$switch_y - 0.25}] {w 0.5 l 20} 0.525 1.035 10.715 \
    invn  sky130_fd_pr__nfet_01v8 130.75 $switch_y {w 1 l 0.5} 0.775 1.285 0.965 \
    invp  sky130_fd_pr__pfet_01v8 133.5  $switch_y {w 1 l 0.5} 0.82  1.33  0.965 \
    pdvg  sky130_fd_pr__pfet_01v8 136.25 $switch_y {w 1 l 0.5} 0.82  1.33  0.965]
foreach {name type x y size pad ring ring_x} $switches {
    device $name $type $x $y [concat $size {nf 1 guard 1 topc 1 botc 1 viagt 100}]
    set l [dict get $size l]
    set source [diff_x $x $l 1 1]
    rect li [expr {$source - 0.085}] [expr {$y - 0.15}] \
        [expr {$x + $ring_x + 0.085}] [expr {$y + 0.15}]
    rect m1 [expr {$x - 0.3}] [expr {$y + $ring - 0.1}] \
        [expr {$x + 0.3}] [expr {$bus_y + 0.1}]
    set drain($name) [diff_x $x $l 1 0]
    set centre_y($name) $y
    set switch_x($name) $x
    set pad_y($name) [expr {$y - $pad}]
}
rect nwell [expr {$switch_x(invp) - 1.23}] [expr {$switch_y - 1.595}] \
    [expr {$switch_x(pdvg) + 1.23}] [expr {$switch_y + 1.595}]

# The clamp drains rise to the deep n-well ring on vdd, and the sources to
# the sa and sb buses from the jumpers.
foreach {name x bus} [list clampa $clamp_a $sa_y clampb $clamp_b $sb_y] {
    device $name sky130_fd_pr__nfet_01v8_lvt $x $switch_y \
        {w 0.42 l 1 nf 1 guard 1 topc 1 botc 1 viagt 100}
    set dx [expr {$x - 0.645}]
    set sx [expr {$x + 0.645}]
    via_at via1 $dx $switch_y 0.26
    vwire m2 $dx [expr {$switch_y - 0.22}] $ring_y
    via_at via1 $dx $ring_y 0.26
    via_at via1 $sx $switch_y 0.26
    vwire m2 $sx [expr {$switch_y - 0.22}] $bus
    via_at via1 $sx $bus 0.26
    rect m1 [expr {$x - 0.3}] [expr {$switch_y + 0.995 - 0.1}] \
        [expr {$x + 0.3}] [expr {$bus_y + 0.1}]
}
hwire m1 $sa_y [expr {$clamp_a + 0.345}] [expr {$jumper_a + 0.15}] 0.3
hwire m1 $sb_y [expr {$clamp_b + 0.345}] [expr {$jumper_b + 0.15}] 0.3
vwire m1 $jumper_a [expr {$sa_y - 0.15}] [expr {$cascode_y + 1.15}] 0.3
vwire m1 $jumper_b [expr {$sb_y - 0.15}] [expr {$cascode_y + 2.05}] 0.3

# clamp gates and the pdvgn drain on vgn
set clamp_pad [expr {$switch_y + 0.485}]
rect m1 [expr {$clamp_a - 0.48}] [expr {$clamp_pad - 0.115}] \
    [expr {$vgn_riser + 0.19}] [expr {$clamp_pad + 0.115}]
via_at via1 $vgn_riser $clamp_pad 0.26
vwire m2 $vgn_riser [expr {$centre_y(pdvgn) - 0.3}] [channel_mid vgn] 0.4
via_at via2 $vgn_riser [channel_mid vgn] 0.4
via_at via1 $drain(pdvgn) $centre_y(pdvgn) 0.26
hwire m2 $centre_y(pdvgn) [expr {$vgn_riser - 0.2}] [expr {$drain(pdvgn) + 0.3}]

# supply buses
hwire m1 $bus_y [expr {$vss_riser - 0.3}] [expr {$switch_x(invn) + 1.2}] 0.4
via_at via1 $vss_riser $bus_y 0.26
vwire m2 $vss_riser [channel_mid vss] [expr {$bus_y + 0.3}] 0.4
via_at via2 $vss_riser [channel_mid vss] 0.4
hwire m1 $bus_y [expr {$switch_x(invp) - 1.0}] [expr {$vdd_rail + 0.6}] 0.4
via_at via1 $vdd_rail $bus_y 0.26

# pd under the bottom gate contacts, out at the bottom edge
rect m1 [expr {$switch_x(pdvgn) - 9.98}] [expr {$pd_y - 0.135}] \
    [expr {$switch_x(invp) + 0.23}] [expr {$pd_y + 0.14}]
rect m1 [expr {$pd_x - 0.19}] [expr {$pd_y - 0.4}] [expr {$pd_x + 0.19}] [expr {$pd_y + 0.14}]
via via1 [expr {$pd_x - 0.13}] [expr {$pd_y - 0.26}] [expr {$pd_x + 0.13}] $pd_y
vwire m2 $pd_x 0.0 [expr {$pd_y + 0.1}] 0.4

# switch drains, the vg switch on the casb riser
foreach name {invn invp pdvg} {
    via_at via1 $drain($name) $centre_y($name) 0.26
}

# pdb from the inverter to the vg switch gate
foreach name {invn invp} {
    vwire m2 $drain($name) [expr {$pdb_y - 0.3}] [expr {$switch_y + 0.3}]
}
set gate_x $switch_x(pdvg)
set gate_y $pad_y(pdvg)
rect m1 [expr {$gate_x - 0.19}] [expr {$gate_y - 0.35}] \
    [expr {$gate_x + 0.19}] [expr {$gate_y + 0.115}]
via via1 [expr {$gate_x - 0.13}] [expr {$gate_y - 0.26}] \
    [expr {$gate_x + 0.13}] $gate_y
vwire m2 $gate_x [expr {$pdb_y - 0.3}] [expr {$gate_y + 0.1}]
hwire m2 $pdb_y [expr {$drain(invn) - 0.3}] [expr {$gate_x + 0.3}]

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
# Each array is the kit's column turned on its side, so that its bottom plate
# strip faces the channels. The vg capacitor is centred over the mirror rows
# and Cc sits over the switch row, both clear of the pair, and no vgn or vr
# wire runs under the vg capacitor.
set half [device cvg sky130_fd_pr__cap_mim_m3_1 $main_x [expr {$cap_y + 13.43}] \
    {w 25 l 25 nx 1 ny 4} 90]
set cvg_x1 [expr {$main_x - [lindex $half 0]}]
set cvg_x2 [expr {$main_x + [lindex $half 0]}]
set half [device cc sky130_fd_pr__cap_mim_m3_1 $cc_x [expr {$vgn_y1 + 0.3 - 12.08}] \
    {w 22.3 l 22.3 nx 1 ny 2} 90]

# vg capacitor bottom plates onto the vg channel, and its top plate on vdd
# along the top edge to the left riser and the rail
rect m3 [expr {$cvg_x1 + 0.6}] [channel_mid vg] [expr {$cvg_x2 - 0.6}] [expr {$cap_y + 0.3}]
hwire m4 $vdd_link 0.1 [expr {$width - 0.1}] 1.2
foreach x [list 0.4 $vdd_rail] {
    via_at via3 $x $vdd_link 0.32
    via_at via2 $x $vdd_link 0.4
}
via_at via1 0.4 $vdd_link 0.26

# Cc top plate on da from the channel above. The link lands over the second
# unit, because the array's top metal leaves the gap between units open.
set da_link [expr {$cc_x + 3.0}]
rect m4 [expr {$da_link - 0.26}] [expr {$vgn_y1 - 1.6}] [expr {$da_link + 0.26}] [channel_mid da]
via_at via3 $da_link [channel_mid da] 0.32

# ------------------------------------------------------------------------------
# Ports and labels
# ------------------------------------------------------------------------------
set ports [list \
    vdd  m2 [expr {$vdd_rail - 0.7}] [expr {$height - 1.0}] [expr {$vdd_rail + 0.7}] $height \
    vss  m3 0.0 $vss_y1 1.0 $vss_y2 \
    pd   m2 [expr {$pd_x - 0.2}] 0.0 [expr {$pd_x + 0.2}] 1.0 \
    vgn  m3 0.0 $vgn_y1 1.0 $vgn_y2 \
    da   m3 0.0 $da_y1 1.0 $da_y2 \
    vg   m3 0.0 $vg_y1 1.0 $vg_y2 \
    vcp  m2 [expr {$vcp_x - 0.2}] [expr {$height - 1.0}] [expr {$vcp_x + 0.2}] $height \
    vr   m3 [expr {$centre - 1.5}] $vr_y1 [expr {$centre + 1.5}] $vr_y2]
set index 0
foreach {name layer x1 y1 x2 y2} $ports {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make [incr index]
}

# inner nets, named in the extracted netlist
set inner [list \
    sa  m1 [expr {$jumper_a - 0.15}] 38.0 [expr {$jumper_a + 0.15}] 39.0 \
    sb  m1 [expr {$jumper_b - 0.15}] 38.0 [expr {$jumper_b + 0.15}] 39.0 \
    pdb m2 [expr {$drain(invp) - 0.3}] [expr {$pdb_y - 0.3}] [expr {$drain(invp) + 0.3}] [expr {$pdb_y + 0.3}]]
foreach {name layer x1 y1 x2 y2} $inner {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

select top cell
gds write gb_core
quit -noprompt
