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

# place a kit device centred on (x, y)
proc device {name type x y settings} {
    set params [sky130::${type}_defaults]
    foreach {key value} $settings {
        dict set params $key $value
    }
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$params
    select cell $name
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
set width      95.0
set height     96.0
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

# rails and tracks
set vss_rail  2.0
set vdd_rail  93.0
set vgn_track 4.8
set da_track  7.3
set sa_track  10.3
set vg_track  84.3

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
rect m3 6.0   $vr_y1  89.0   $vr_y2
rect m3 0.0   $vss_y1 63.0   $vss_y2
rect m3 0.0   $vgn_y1 84.5   $vgn_y2
rect m3 0.0   $da_y1  49.5   $da_y2
rect m3 13.5  $vg_y1  $width $vg_y2

vwire m2 $vss_rail $vss_y1 57.3 2.0
via_at via2 $vss_rail [expr {($vss_y1 + $vss_y2) / 2.0}] 0.8
vwire m2 $vdd_rail [expr {$ring_y - 0.5}] $height 2.0

# ------------------------------------------------------------------------------
# Mirror mains, ABBA
# ------------------------------------------------------------------------------
# Diffusions from the left: sa, vdd, sb, vdd, sa. The vdd contacts reach the
# ring over the gate line on met2, so the gate contacts stay on both sides.
set main_y 44.0
device mains sky130_fd_pr__pfet_01v8 $centre $main_y \
    {w 2.5 l 16 nf 4 guard 1 topc 1 botc 1 viagt 100}
set main_pad  [expr {$main_y + 1.57}]
set main_ring [expr {$main_y + 2.08}]

# gate line on vg
rect m1 [expr {[gate_x $centre 16 4 0] - 7.98}] [expr {$main_pad - 0.115}] \
    [expr {[gate_x $centre 16 4 3] + 7.98}] [expr {$main_pad + 0.115}]
via_at via1 79.0 $main_pad 0.26
hwire m2 $main_pad 78.7 [expr {$vg_track + 0.3}]

# vdd contacts up to the ring
foreach k {1 3} {
    set dx [diff_x $centre 16 4 $k]
    strip_via $dx $main_y 1.2
    vwire m2 $dx [expr {$main_y - 0.69}] [expr {$main_ring + 0.37}]
    via_at via1 $dx $main_ring 0.26
}

# ring out to the vdd rail
hwire m1 $main_ring 80.0 [expr {$vdd_rail + 1.0}] 0.3
via_at via1 $vdd_rail $main_ring 0.26

# sa at both ends down to the sa bus
set sa_y 39.8
foreach k {0 4} {
    set dx [diff_x $centre 16 4 $k]
    strip_via $dx $main_y 1.2
    vwire m2 $dx [expr {$sa_y - 0.3}] [expr {$main_y + 0.69}]
}
hwire m2 $sa_y [expr {$sa_track - 0.3}] [expr {[diff_x $centre 16 4 4] + 0.3}]

# sb in the middle up to cascode B
set cascode_y 51.5
set link_y    50.3
strip_via $centre $main_y 1.2
vwire m2 $centre [expr {$main_y - 0.69}] [expr {$link_y + 0.3}]

# ------------------------------------------------------------------------------
# Cascodes
# ------------------------------------------------------------------------------
set cascode_a [expr {$centre - 8.0}]
set cascode_b [expr {$centre + 8.0}]
foreach {name x} [list casa $cascode_a casb $cascode_b] {
    device $name sky130_fd_pr__pfet_01v8_lvt $x $cascode_y \
        {w 5 l 1 nf 1 guard 1 topc 1 botc 1 viagb 100}
    rect m1 [expr {$x - 0.3}] [expr {$main_ring - 0.1}] \
        [expr {$x + 0.3}] [expr {$cascode_y - 3.33 + 0.1}]
}
rect nwell [expr {$cascode_a - 1.48}] [expr {$main_y + 2.0}] \
    [expr {$cascode_b + 1.48}] [expr {$cascode_y + 3.595}]

# sa from the bus up the left track into cascode A
set out_y 53.0
vwire m2 $sa_track [expr {$sa_y - 0.3}] [expr {$link_y + 0.3}]
hwire m2 $link_y [expr {$sa_track - 0.3}] [expr {$cascode_a + 0.945}]
strip_via [expr {$cascode_a + 0.645}] $link_y 0.6

# da from cascode A down the left track
strip_via [expr {$cascode_a - 0.645}] $out_y 0.6
hwire m2 $out_y [expr {$da_track - 0.3}] [expr {$cascode_a - 0.345}]
vwire m2 $da_track $da_y1 [expr {$out_y + 0.3}]
via_at via2 $da_track [expr {($da_y1 + $da_y2) / 2.0}] 0.4

# sb into cascode B, vg out on the right track
hwire m2 $link_y [expr {$centre - 0.3}] [expr {$cascode_b - 0.345}]
strip_via [expr {$cascode_b - 0.645}] $link_y 0.6
strip_via [expr {$cascode_b + 0.645}] $out_y 0.6
hwire m2 $out_y [expr {$cascode_b + 0.345}] [expr {$vg_track + 0.3}]
vwire m2 $vg_track $vg_y1 [expr {$out_y + 0.3}]
via_at via2 $vg_track [expr {($vg_y1 + $vg_y2) / 2.0}] 0.4

# vcp over both top gate contacts, out at the top edge
set vcp_pad [expr {$cascode_y + 2.82}]
rect m1 [expr {$cascode_a - 0.48}] [expr {$vcp_pad - 0.115}] \
    [expr {$cascode_b + 0.48}] [expr {$vcp_pad + 0.115}]
rect m1 [expr {$centre - 0.19}] [expr {$vcp_pad - 0.115}] \
    [expr {$centre + 0.19}] [expr {$vcp_pad + 0.4}]
via via1 [expr {$centre - 0.13}] [expr {$vcp_pad + 0.04}] \
    [expr {$centre + 0.13}] [expr {$vcp_pad + 0.3}]
vwire m2 $centre [expr {$vcp_pad - 0.1}] $height

# ------------------------------------------------------------------------------
# Power-down switches
# ------------------------------------------------------------------------------
# Each source is tied to its own ring on li. The rings reach vss or vdd on
# met1 buses below the row, and pd runs over the top gate contacts.
set switch_y 59.0
set bus_y    56.8
set pd_y     59.8
set pdb_y    61.6

# name, device, centre, size, gate contact, ring and ring side from centre
set switches {
    pdvgn sky130_fd_pr__nfet_01v8 18.5 59.25 {w 0.5 l 20} 0.525 1.035 10.715
    pdda  sky130_fd_pr__nfet_01v8 33.5 59.0  {w 1 l 0.5}  0.775 1.285 0.965
    invn  sky130_fd_pr__nfet_01v8 60.0 59.0  {w 1 l 0.5}  0.775 1.285 0.965
    invp  sky130_fd_pr__pfet_01v8 66.0 59.0  {w 1 l 0.5}  0.82  1.33  0.965
    pdvg  sky130_fd_pr__pfet_01v8 71.0 59.0  {w 1 l 0.5}  0.82  1.33  0.965
}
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
rect nwell 64.77 57.405 72.23 60.595

# supply buses
hwire m1 $bus_y [expr {$vss_rail - 1.0}] 61.2 0.4
via_at via1 $vss_rail $bus_y 0.26
hwire m1 $bus_y 65.0 [expr {$vdd_rail + 1.0}] 0.4
via_at via1 $vdd_rail $bus_y 0.26

# pd over the gate contacts, out at the top edge
rect m1 8.52 [expr {$pd_y - 0.14}] 66.23 [expr {$pd_y + 0.135}]
set pd_x 44.0
rect m1 [expr {$pd_x - 0.19}] [expr {$pd_y - 0.14}] [expr {$pd_x + 0.19}] [expr {$pd_y + 0.4}]
via via1 [expr {$pd_x - 0.13}] [expr {$pd_y + 0.0}] [expr {$pd_x + 0.13}] [expr {$pd_y + 0.26}]
vwire m2 $pd_x [expr {$pd_y - 0.1}] $height

# drains on the switch row
foreach name {pdvgn pdda invn invp pdvg} {
    via_at via1 $drain($name) $centre_y($name) 0.26
}
vwire m2 $drain(pdvgn) 55.6 [expr {$centre_y(pdvgn) + 0.3}]
hwire m2 55.9 [expr {$vgn_track - 0.3}] [expr {$drain(pdvgn) + 0.3}]
vwire m2 $vgn_track $vgn_y1 56.2
via_at via2 $vgn_track [expr {($vgn_y1 + $vgn_y2) / 2.0}] 0.4
vwire m2 $drain(pdda) [expr {$out_y - 0.3}] [expr {$switch_y + 0.3}]
vwire m2 $drain(pdvg) [expr {$out_y - 0.3}] [expr {$switch_y + 0.3}]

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
# Both arrays sit over the mirror and switches, clear of the pair. Plates are
# reached on met4 at the array edges, where the kit's cell brings them out.
set cap_y 41.5
device cc sky130_fd_pr__cap_mim_m3_1 19.005 [expr {$cap_y + 23.9}] \
    {w 22.3 l 22.3 nx 1 ny 2}
device cvg sky130_fd_pr__cap_mim_m3_1 60.545 [expr {$cap_y + 26.6}] \
    {w 25 l 25 nx 2 ny 2}

# Cc: top plate on da, bottom plate on vgn
rect m4 18.015 $da_y1 18.535 [expr {$cap_y + 0.1}]
via_at via3 18.275 [expr {($da_y1 + $da_y2) / 2.0}] 0.32
rect m4 30.565 $vgn_y1 31.085 [expr {$cap_y + 0.1}]
via_at via3 30.825 [expr {($vgn_y1 + $vgn_y2) / 2.0}] 0.32

# vg capacitor: bottom plates on vg, top plates on vdd
foreach x {59.425 87.485} {
    rect m4 $x $vg_y1 [expr {$x + 0.52}] [expr {$cap_y + 0.1}]
    via_at via3 [expr {$x + 0.26}] [expr {($vg_y1 + $vg_y2) / 2.0}] 0.32
}
foreach x {45.525 73.585} {
    rect m4 $x [expr {$cap_y + 53.1}] [expr {$x + 0.52}] $height
}
rect m4 45.525 [expr {$height - 1.0}] [expr {$vdd_rail + 0.6}] $height
via_at via3 $vdd_rail [expr {$height - 0.5}] 0.32
via_at via2 $vdd_rail [expr {$height - 0.5}] 0.4

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set ports [list \
    vdd  m2 [expr {$vdd_rail - 1.0}] [expr {$height - 1.0}] [expr {$vdd_rail + 1.0}] $height \
    vss  m3 0.0 $vss_y1 1.0 $vss_y2 \
    pd   m2 [expr {$pd_x - 0.3}] [expr {$height - 1.0}] [expr {$pd_x + 0.3}] $height \
    vgn  m3 0.0 $vgn_y1 1.0 $vgn_y2 \
    da   m3 0.0 $da_y1 1.0 $da_y2 \
    vg   m3 [expr {$width - 1.0}] $vg_y1 $width $vg_y2 \
    vcp  m2 [expr {$centre - 0.3}] [expr {$height - 1.0}] [expr {$centre + 0.3}] $height \
    vr   m3 [expr {$centre - 1.5}] $vr_y1 [expr {$centre + 1.5}] $vr_y2]
set index 0
foreach {name layer x1 y1 x2 y2} $ports {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make [incr index]
}

select top cell
gds write gb_core
quit -noprompt
