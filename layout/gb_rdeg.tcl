# ------------------------------------------------------------------------------
# gb_rdeg.tcl   Layout of the degeneration resistor
# ------------------------------------------------------------------------------
drc off
load gb_rdeg -silent
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# ------------------------------------------------------------------------------
# Array of ten units
# ------------------------------------------------------------------------------

# One generator call draws every unit at one pitch and in one orientation,
# inside a p-tap ring that takes metal1 on both sides.
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params w     1.41
dict set params l     27.6
dict set params nx    10
dict set params guard 1
dict set params viagl 100
dict set params viagr 100
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 xres {*}$params

# array centre
select cell xres
units microns
set bbox [box values]
set cx [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]
set cy [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
select clear

# unit pitch, head metal and ring metal from the generator's geometry
set pitch    1.89
set head_hw  0.655
set head_in  14.445
set head_out 16.55
set ring_x   9.89

proc unit_x {index} {
    global cx pitch
    return [expr {$cx + ($index - 4.5) * $pitch}]
}

# metal1 strap joining the heads of two neighbours, top or bottom
proc strap {left side} {
    global cy head_hw head_in head_out
    set x1 [expr {[unit_x $left] - $head_hw}]
    set x2 [expr {[unit_x [expr {$left + 1}]] + $head_hw}]
    if {$side eq "top"} {
        rect metal1 $x1 [expr {$cy + $head_in}] $x2 [expr {$cy + $head_out}]
    } else {
        rect metal1 $x1 [expr {$cy - $head_out}] $x2 [expr {$cy - $head_in}]
    }
}

# metal1 from both heads of an end unit out to the ring
proc tie_to_ring {index} {
    global cx cy head_hw head_in head_out ring_x
    set x [unit_x $index]
    if {$x < $cx} {
        set x1 [expr {$cx - $ring_x}]
        set x2 [expr {$x + $head_hw}]
    } else {
        set x1 [expr {$x - $head_hw}]
        set x2 [expr {$cx + $ring_x}]
    }
    rect metal1 $x1 [expr {$cy + $head_in}] $x2 [expr {$cy + $head_out}]
    rect metal1 $x1 [expr {$cy - $head_out}] $x2 [expr {$cy - $head_in}]
}

# ------------------------------------------------------------------------------
# Series links
# ------------------------------------------------------------------------------

# Units 1 to 8 are active, vr on the top head of unit 1.
strap 1 bottom
strap 2 top
strap 3 bottom
strap 4 top
strap 5 bottom
strap 6 top
strap 7 bottom

# Name the links n1 to n7 as in the schematic, because LVS merges the series
# units and extraction would otherwise name them by position.
foreach index {1 2 3 4 5 6 7} side {bottom top bottom top bottom top bottom} {
    set x [expr {([unit_x $index] + [unit_x [expr {$index + 1}]]) / 2.0}]
    set y [expr {$cy + ($side eq "top" ? 1 : -1) * ($head_in + $head_out) / 2.0}]
    box ${x}um ${y}um ${x}um ${y}um
    label n$index c metal1
}

# ------------------------------------------------------------------------------
# End dummies and vss
# ------------------------------------------------------------------------------
tie_to_ring 0
tie_to_ring 9

# unit 8 ends on the east dummy
strap 8 top

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# Labels sit on metal of the top cell, so vr gets a pad over its head.
proc port_label {name number x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c metal1
    port make $number
}

set vr_x [unit_x 1]
rect metal1 [expr {$vr_x - $head_hw}] [expr {$cy + $head_in}] \
    [expr {$vr_x + $head_hw}] [expr {$cy + $head_out}]
port_label vr  1 $vr_x [expr {$cy + ($head_in + $head_out) / 2.0}]
port_label vss 2 [expr {$cx - $ring_x + 0.115}] [expr {$cy + $head_in + 0.5}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
gds write gb_rdeg
quit -noprompt
