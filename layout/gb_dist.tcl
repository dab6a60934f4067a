# ------------------------------------------------------------------------------
# gb_dist.tcl   Layout of the sink and source distribution
# ------------------------------------------------------------------------------
drc off
load gb_dist -silent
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
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# kit device without guard ring, centred on (x, y), turned a quarter clockwise
# on request
proc place {device name x y settings {turn 0}} {
    box values 0 0 0 0
    set params [dict merge [sky130::${device}_defaults] {guard 0} $settings]
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    if {$turn} {
        clockwise 90
    }
    set bbox [select bbox]
    set dx [expr {$x - ([lindex $bbox 0] + [lindex $bbox 2]) / 400.0}]
    set dy [expr {$y - ([lindex $bbox 1] + [lindex $bbox 3]) / 400.0}]
    move e ${dx}um
    move n ${dy}um
    select clear
}

proc via {cut x y} {
    set h [dict get {via1 0.13 via2 0.14 via3 0.16} $cut]
    box values [expr {$x - $h}]um [expr {$y - $h}]um [expr {$x + $h}]um [expr {$y + $h}]um
    sky130::${cut}_draw
}

# via1 on a device contact, with an m2 stub to an m3 track
proc drop {x y track} {
    via via1 $x $y
    vwire metal2 $x [expr {min($y, $track)}] [expr {max($y, $track)}]
    via via2 $x $track
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The sink row is at the bottom left with both bypass capacitors over it, the
# level shift and power-down devices above it, and the source row at the
# right. All devices are drawn without rings, each row inside its own tap ring.
set sink_x0          7.5
set sink_pitch       7.5
set cascode_y        6.8
set clamp_y          14.5
set main_y           27.0
set vss_low          1.0
set vss_high         38.5

set source_x0        94.0
set source_pitch     3.6
set source_main_y    43.6
set source_clamp_y   86.7
set source_cascode_y 91.2
set vdd_low          1.0
set vdd_mid          88.4
set well_top         85.0
set cascode_top      94.4

set nfet_y           40.5
set pfet_y           84.5
set top              97.2

# sink buses
set pd_y             12.2
set vcn_y            2.525

# source buses
set vg_y             2.2
set vgn_y            85.5
set vcp_y            93.52

# tracks above the level shift
array set track {vgnd 66.0 pd 67.0 vcn 68.0 pdb 69.0 vcp 70.0 vgn 71.0}

# verticals between the blocks
set vcn_x            0.8
set pd_x             1.8
set vgn_x            88.0
set vcp_x            89.0
set vgnd_x           90.5
set vgnd_top         96.6
set vdd_x            118.8
set tap_x            91.2

# ------------------------------------------------------------------------------
# Sink row
# ------------------------------------------------------------------------------
# Mains are turned a quarter, so each is a column with its gate contacts at the
# sides and its diffusion contacts at the top (vss) and bottom (mid net). The
# cascode stands below its main and the release clamp between the two.
proc sink_x {k} {
    expr {$::sink_x0 + $k * $::sink_pitch}
}

set k 0
foreach name {dummy 0 1 2 3 ref 4 5 6 7 dummy} {
    set x [sink_x $k]
    set mid [expr {$x - 1.145}]
    set drain [expr {$x + 1.145}]
    incr k
    place sky130_fd_pr__nfet_01v8 sink_main$k $x $main_y {w 6 l 20} 1
    rect metal1 [expr {$x - 2}] [expr {$main_y + 10.03}] [expr {$x + 2}] $vss_high

    # dummy gate, drain and source on vss
    if {$name eq "dummy"} {
        foreach {sx sy} {-1 -1 -1 1 1 -1 1 1} {
            set x1 [expr {$x + $sx * 2.9}]
            set x2 [expr {$x + $sx * 3.39}]
            set y1 [expr {$main_y + $sy * 9.9}]
            set y2 [expr {$main_y + $sy * 10.26}]
            rect metal1 [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
        }
        continue
    }
    place sky130_fd_pr__nfet_01v8 sink_cascode$k $x $cascode_y {w 8 l 2}
    place sky130_fd_pr__nfet_01v8 sink_clamp$k $mid $clamp_y {w 0.42 l 2} 1

    # gate contacts onto vgnd
    via via1 [expr {$x - 3.275}] $main_y
    via via1 [expr {$x + 3.275}] $main_y

    # mid net from the main down through the clamp to the cascode source
    via via1 $mid [expr {$main_y - 10.145}]
    via via1 $mid [expr {$clamp_y + 1.145}]
    via via1 $mid $cascode_y
    vwire metal2 $mid $cascode_y [expr {$main_y - 10.145}]
    if {$name eq "ref"} {
        set label ref_mid
    } else {
        set label snk_mid$name
    }
    lappend labels $label metal2 $mid [expr {$clamp_y - 2.0}]

    # clamp gate on the mid net, source on pd
    rect metal1 [expr {$mid - 0.6}] [expr {$clamp_y + 0.9}] \
        [expr {$mid + 0.6}] [expr {$clamp_y + 1.26}]
    rect metal1 [expr {$mid - 0.21}] [expr {$pd_y - 0.15}] \
        [expr {$mid + 0.21}] [expr {$clamp_y - 1.03}]

    # cascode drain down to the edge, or up to vgnd for the reference
    via via1 $drain $cascode_y
    if {$name eq "ref"} {
        vwire metal2 $drain $cascode_y [expr {$main_y + 0.2}]
    } else {
        vwire metal2 $drain 0 $cascode_y
        lappend ports isnk$name metal2 $drain 0.3
    }
}

# buses along the row
hwire metal2 $main_y [expr {[sink_x 1] - 3.5}] [expr {$vgnd_x + 0.2}] 0.4
hwire metal1 $pd_y [expr {$pd_x - 0.2}] [sink_x 9]
hwire metal1 $vcn_y [expr {$vcn_x - 0.2}] [expr {[sink_x 9] + 1}] 0.23

# p-tap ring on vss, with metal along the top and bottom sides only
set sink_right [expr {[sink_x 10] + 4.5}]
box values 3.0um ${vss_low}um ${sink_right}um ${vss_high}um
sky130::subconn_guard_draw
foreach y [list $vss_low $vss_high] {
    box values 3.4um [expr {$y - 0.085}]um [expr {$sink_right - 0.4}]um [expr {$y + 0.085}]um
    sky130::mcon_draw
}

# substrate taps between the mains, joined to the ring on li
for {set k 0} {$k < 10} {incr k} {
    set x [expr {[sink_x $k] + $sink_pitch / 2.0}]
    box values [expr {$x - 0.085}]um 16.6um [expr {$x + 0.085}]um ${vss_high}um
    sky130::subconn_draw
}

# ------------------------------------------------------------------------------
# Source row
# ------------------------------------------------------------------------------
# Mains are turned a quarter as well: five diffusion contacts up the column
# (vdd, mid, vdd, mid, vdd) and the gate contacts of all four fingers joined
# on the right. The release clamps stand in the substrate between the mains'
# n-well and the cascodes' n-well, on the mid net's line.
proc source_x {j} {
    expr {$::source_x0 + $j * $::source_pitch}
}

set j 0
foreach name {dummy 0 1 feed 2 3 dummy} {
    set x [source_x $j]
    set mid [expr {$x - 0.55}]
    set supply [expr {$x + 0.55}]
    set drain [expr {$x + 1.74}]
    incr j
    place sky130_fd_pr__pfet_01v8 source_main$j $x $source_main_y {w 2 l 20 nf 4} 1

    # sources onto a vdd line down to the ring
    foreach offset {-40.58 0 40.58} {
        via via1 $supply [expr {$source_main_y + $offset}]
    }
    vwire metal2 $supply $vdd_low [expr {$source_main_y + 40.58}]
    via via1 $supply $vdd_low

    # dummy gate, drains and sources on vdd
    if {$name eq "dummy"} {
        vwire metal1 [expr {$x + 1.32}] [expr {$source_main_y - 40.695}] \
            [expr {$source_main_y + 40.695}] 0.23
        foreach offset {-40.58 -20.29 0 20.29 40.58} {
            set y [expr {$source_main_y + $offset}]
            rect metal1 [expr {$x + 0.9}] [expr {$y - 0.115}] [expr {$x + 1.435}] [expr {$y + 0.115}]
        }
        continue
    }
    vwire metal1 [expr {$x + 1.32}] [expr {$vg_y - 0.15}] [expr {$source_main_y + 40.415}] 0.23
    place sky130_fd_pr__nfet_01v8_lvt source_clamp$j $mid $source_clamp_y {w 0.42 l 1} 1
    place sky130_fd_pr__pfet_01v8_lvt source_cascode$j [expr {$x + 0.595}] $source_cascode_y {w 4 l 2}

    # mid net from both drains up through the clamp to the cascode source
    foreach offset {-20.29 20.29} {
        via via1 $mid [expr {$source_main_y + $offset}]
    }
    via via1 $mid [expr {$source_clamp_y - 0.645}]
    via via1 $mid $source_cascode_y
    vwire metal2 $mid [expr {$source_main_y - 20.29}] $source_cascode_y
    if {$name eq "feed"} {
        set label feed_mid
    } else {
        set label src_mid$name
    }
    lappend labels $label metal2 $mid [expr {$source_main_y + 10.0}]

    # clamp drain up to the vdd rail, gate down to vgn
    rect metal1 [expr {$mid - 0.21}] [expr {$source_clamp_y + 0.53}] [expr {$mid + 0.21}] $vdd_mid
    rect metal1 [expr {$mid + 0.37}] [expr {$vgn_y - 0.15}] [expr {$mid + 0.6}] [expr {$source_clamp_y - 0.48}]

    # cascode drain up to the top edge, or to vgnd for the feeder
    via via1 $drain $source_cascode_y
    if {$name eq "feed"} {
        vwire metal2 $drain $source_cascode_y $vgnd_top
        via via2 $drain $vgnd_top
    } else {
        vwire metal2 $drain $source_cascode_y $top
        lappend ports isrc$name metal2 $drain [expr {$top - 0.3}]
    }
}

# Substrate taps between the clamps, on vss through met3, because the clamps
# stand too far from the sink row's ring for latch-up.
for {set j 0} {$j < 6} {incr j} {
    set x [expr {[source_x $j] + 1.6}]
    box values [expr {$x - 0.085}]um [expr {$source_clamp_y - 0.25}]um \
        [expr {$x + 0.085}]um [expr {$source_clamp_y + 0.25}]um
    sky130::subconn_draw
    box values [expr {$x - 0.085}]um [expr {$source_clamp_y - 0.17}]um \
        [expr {$x + 0.085}]um [expr {$source_clamp_y + 0.17}]um
    sky130::mcon_draw
    via via1 $x $source_clamp_y
    via via2 $x $source_clamp_y
}
hwire metal1 $vss_high [expr {$sink_right - 0.5}] [expr {$tap_x + 0.2}] 0.23
via via1 $tap_x $vss_high
via via2 $tap_x $vss_high
vwire metal3 $tap_x $vss_high [expr {$source_clamp_y + 0.2}]
hwire metal3 $source_clamp_y [expr {$tap_x - 0.15}] [expr {[source_x 5] + 1.8}]

# gate buses along the row
hwire metal1 $vg_y [expr {[source_x 1] + 1.2}] [expr {[source_x 5] + 1.44}]
hwire metal1 $vgn_y $vgn_x [expr {[source_x 5] + 0.1}]
hwire metal1 $vcp_y $vcp_x [expr {[source_x 5] + 1.58}] 0.23
via via1 $vgn_x $vgn_y
via via1 $vcp_x $vcp_y

# n-well rings on vdd, joined by a line at the right edge
set well_left [expr {[source_x 0] - 2.2}]
set well_right [expr {[source_x 6] + 2.2}]
foreach {y1 y2} [list $vdd_low $well_top $vdd_mid $cascode_top] {
    box values ${well_left}um ${y1}um ${well_right}um ${y2}um
    sky130::nwell_draw
    box values [expr {$well_left + 0.4}]um [expr {$y1 - 0.085}]um \
        [expr {$well_right - 0.4}]um [expr {$y1 + 0.085}]um
    sky130::mcon_draw
    hwire metal1 $y1 [expr {$well_right - 0.5}] [expr {$vdd_x + 0.3}] 0.23
    via via1 $vdd_x $y1
}
vwire metal2 $vdd_x $vdd_low $vdd_mid

# ------------------------------------------------------------------------------
# Level shift and power-down
# ------------------------------------------------------------------------------
# Small devices are turned a quarter too: source at the bottom for an nfet
# (down to the vss rail) and at the top for a pfet (up to the vdd rail), drain
# at the far end and the gate taken from the contact on one side. Each row
# lists name, centre, size, drain track, gate side and gate track.
set nfets {
    xinv_n     8.0   {w 1 l 0.5}  pdb   1  pd
    xoff_vcp   12.0  {w 1 l 0.5}  vcp   1  pd
    xoff_vgnd  16.0  {w 1 l 0.5}  vgnd  1  pd
    xshift_off 20.0  {w 2 l 0.5}  {}   -1  pdb
}
foreach {name x size drain side gate} $nfets {
    place sky130_fd_pr__nfet_01v8 $name $x $nfet_y $size 1
    set strip($name) [expr {[dict get $size l] / 2.0 + 0.145}]
    set pad [expr {[dict get $size w] / 2.0 + 0.32}]
    rect metal1 [expr {$x - 0.3}] $vss_high [expr {$x + 0.3}] \
        [expr {$nfet_y - $strip($name) + 0.115}]
    if {$drain ne ""} {
        drop $x [expr {$nfet_y + $strip($name)}] $track($drain)
    }
    drop [expr {$x + $side * $pad}] $nfet_y $track($gate)
}

# vcn diode, its source on the drain of the pdb switch
set bottom_y [expr {$nfet_y + $strip(xshift_off)}]
set diode_y [expr {$bottom_y + 8.145}]
place sky130_fd_pr__nfet_01v8 xshift_n 24.0 $diode_y {w 1 l 16} 1
rect metal1 24.4 [expr {$diode_y + 7.9}] 24.935 [expr {$diode_y + 8.26}]
drop 24.0 [expr {$diode_y + 8.145}] $track(vcn)
via via1 20.0 $bottom_y
via via1 24.0 $bottom_y
hwire metal2 $bottom_y 20.0 24.0
lappend labels shift_bot metal2 22.0 $bottom_y

# substrate tap beside the diode
box values 26.215um ${vss_high}um 26.385um 58.0um
sky130::subconn_draw

# vcp sink: sources at the outer and middle contacts, drains on vcp
set shift_x 40.0
set shift_y 43.5
place sky130_fd_pr__nfet_01v8 xshift_pi $shift_x $shift_y {w 22 l 1 nf 4} 1
rect metal1 [expr {$shift_x - 5}] $vss_high [expr {$shift_x + 5}] [expr {$shift_y - 2.465}]
foreach offset {-2.58 0 2.58} {
    via via1 [expr {$shift_x - 6}] [expr {$shift_y + $offset}]
}
vwire metal2 [expr {$shift_x - 6}] [expr {$shift_y - 2.58}] [expr {$shift_y + 2.58}]
via via1 [expr {$shift_x + 6}] [expr {$shift_y - 1.29}]
drop [expr {$shift_x + 6}] [expr {$shift_y + 1.29}] $track(vcp)
vwire metal2 [expr {$shift_x + 6}] [expr {$shift_y - 1.29}] [expr {$shift_y + 1.29}]
vwire metal1 [expr {$shift_x + 11.275}] [expr {$shift_y - 2.58}] [expr {$shift_y + 3.5}] 0.23
drop [expr {$shift_x + 11.275}] [expr {$shift_y + 3.4}] $track(vgn)

# pfets in one n-well
set pfets {
    xinv_p     56.0  {w 1 l 0.5}  pdb   1  pd
    xoff_vcn   60.0  {w 1 l 0.5}  vcn   1  pdb
    xshift_on  64.0  {w 2 l 0.5}  {}   -1  pd
    xshift_p   70.0  {w 4 l 4}    vcp   0  {}
    xshift_ni  77.0  {w 4 l 4}    vcn  -1  vcp
}
foreach {name x size drain side gate} $pfets {
    place sky130_fd_pr__pfet_01v8 $name $x $pfet_y $size 1
    set strip($name) [expr {[dict get $size l] / 2.0 + 0.145}]
    set pad [expr {[dict get $size w] / 2.0 + 0.32}]
    if {$name ne "xshift_p"} {
        rect metal1 [expr {$x - 0.3}] [expr {$pfet_y + $strip($name) - 0.115}] \
            [expr {$x + 0.3}] $vdd_mid
    }
    if {$drain ne ""} {
        drop $x [expr {$pfet_y - $strip($name)}] $track($drain)
    }
    if {$gate ne ""} {
        drop [expr {$x + $side * $pad}] $pfet_y $track($gate)
    }
}

# vcp diode
rect metal1 71.9 [expr {$pfet_y - 2.26}] 72.435 [expr {$pfet_y - 1.9}]

# shift_top from the switch drain to the diode source
set on_y [expr {$pfet_y - $strip(xshift_on)}]
set top_y [expr {$pfet_y + $strip(xshift_p)}]
via via1 64.0 $on_y
via via1 69.0 $top_y
vwire metal2 64.0 $on_y [expr {$top_y + 0.15}]
hwire metal2 $top_y 64.0 69.0
lappend labels shift_top metal2 66.0 $top_y

# n-well ring on vdd, its rail joined to the source cascodes' ring
box values 52.5um [expr {$pfet_y - 2.9}]um 81.0um ${vdd_mid}um
sky130::nwell_draw
box values 52.9um [expr {$vdd_mid - 0.085}]um 80.6um [expr {$vdd_mid + 0.085}]um
sky130::mcon_draw
hwire metal1 $vdd_mid 80.5 [expr {$well_left + 0.5}] 0.23

# ------------------------------------------------------------------------------
# Bypass capacitors
# ------------------------------------------------------------------------------
# One 30 um unit each over the sink row, top plates up to the tracks on met4.
# The vcn unit's bottom plate is on vss through the rail above. The vcp
# unit's bottom plate is on vdd, from the kit cell's met4 strip at its east
# side up to the vdd rail of the level-shift pfets.
set cap_y 19.5
foreach {name x net} {xbypass_p 27.0 vcp xbypass_n 60.0 vcn} {
    place sky130_fd_pr__cap_mim_m3_1 $name $x $cap_y {w 30 l 30}
    vwire metal4 [expr {$x - 5}] [expr {$cap_y + 14}] [expr {$track($net) + 0.3}] 1.0
    via via3 [expr {$x - 5}] $track($net)
}

rect metal3 48.0 [expr {$cap_y + 15}] 72.0 [expr {$vss_high + 0.3}]
foreach x {50.0 60.0 70.0} {
    via via1 $x $vss_high
    via via2 $x $vss_high
}

set plate_x 42.67
vwire metal4 $plate_x [expr {$cap_y + 10}] [expr {$vdd_mid + 0.3}] 0.48
hwire metal4 $vdd_mid [expr {$plate_x - 0.24}] 53.8 0.6
via via3 53.5 $vdd_mid
rect metal3 53.2 [expr {$vdd_mid - 0.3}] 54.5 [expr {$vdd_mid + 0.3}]
via via2 54.2 $vdd_mid
rect metal2 53.9 [expr {$vdd_mid - 0.3}] 55.0 [expr {$vdd_mid + 0.3}]
via via1 54.7 $vdd_mid
rect metal1 54.4 [expr {$vdd_mid - 0.2}] 55.0 [expr {$vdd_mid + 0.2}]

# ------------------------------------------------------------------------------
# Links between the blocks
# ------------------------------------------------------------------------------
foreach {net x1 x2} [list \
        vgnd 15.8            [expr {$vgnd_x + 0.2}] \
        pd   [expr {$pd_x - 0.2}] 62.9 \
        pdb  7.8             61.0 \
        vcn  [expr {$vcn_x - 0.2}] 77.2 \
        vcp  11.8            [expr {$vcp_x + 0.2}] \
        vgn  51.0            [expr {$vgn_x + 0.2}]] {
    hwire metal3 $track($net) $x1 $x2 0.4
}
lappend labels pdb metal3 30.0 $track(pdb)

# vcn and pd up the left edge
via via1 $vcn_x $vcn_y
vwire metal2 $vcn_x $vcn_y $track(vcn)
via via2 $vcn_x $track(vcn)
via via1 $pd_x $pd_y
vwire metal2 $pd_x $pd_y $track(pd)
via via2 $pd_x $track(pd)
lappend labels vcn metal2 $vcn_x 30.0

# vgn and vcp down between the blocks
vwire metal2 $vgn_x $track(vgn) $vgn_y
via via2 $vgn_x $track(vgn)
vwire metal2 $vcp_x $track(vcp) $vcp_y
via via2 $vcp_x $track(vcp)

# vgnd from the sink row up and over the source row to the feeder
via via2 $vgnd_x $main_y
vwire metal3 $vgnd_x $main_y [expr {$vgnd_top + 0.2}] 0.4
hwire metal3 $vgnd_top [expr {$vgnd_x - 0.2}] [expr {[source_x 3] + 1.9}] 0.4
lappend labels vgnd metal2 50.0 $main_y

# ------------------------------------------------------------------------------
# Ports and named nets
# ------------------------------------------------------------------------------
set ports [concat [list \
    vdd  metal2 $vdd_x 40.0 \
    vss  metal1 40.0 $vss_low \
    pd   metal2 $pd_x 30.0 \
    vg   metal1 [expr {[source_x 3] + 1.3}] $vg_y \
    vgn  metal2 $vgn_x 78.0 \
    vcp  metal2 $vcp_x 78.0] $ports]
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
gds write gb_dist
quit -noprompt
