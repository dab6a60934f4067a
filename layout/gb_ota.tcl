# ------------------------------------------------------------------------------
# gb_ota.tcl   Layout of the core loop OTA
# ------------------------------------------------------------------------------
load gb_ota

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# device from the kit's generator, centred on (x, y)
proc place {name device x y settings} {
    set params [sky130::${device}_defaults]
    foreach {key value} $settings {
        dict set params $key $value
    }
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    set size [box size]
    set left   [expr {$x - [magic::i2u [lindex $size 0]] / 2.0}]
    set bottom [expr {$y - [magic::i2u [lindex $size 1]] / 2.0}]
    move to ${left}um ${bottom}um
    select clear
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2   [expr {$x - 0.14}]  [expr {$y - 0.14}]  [expr {$x + 0.14}]  [expr {$y + 0.14}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Pair row on top with the tail beside it, mirror load below, power-down
# switch at the bottom. Strip k of a ten-finger row is at x0 + k * pitch, and
# finger j sits between strips j and j + 1. Pad, strip and ring offsets below
# are those that the generator draws for these sizes.
set pairY      0.0
set tailX     19.665
set loadY     -5.4
set pdY       -9.24

set pairX0    -6.45
set pairPitch  1.29
set loadX0   -11.45
set loadPitch  2.29

proc pairStrip {k} { expr {$::pairX0 + $k * $::pairPitch} }
proc pairGate  {j} { expr {$::pairX0 + ($j + 0.5) * $::pairPitch} }
proc loadStrip {k} { expr {$::loadX0 + $k * $::loadPitch} }
proc loadGate  {j} { expr {$::loadX0 + ($j + 0.5) * $::loadPitch} }

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Each row is one generator cell of ten fingers whose gates and strips are
# left apart, so the order D A A B B B B A A D is set by the wiring below.
# Guard rings carry metal on their sides only, to leave room over the gates.
place xpair sky130_fd_pr__pfet_01v8_lvt 0 $pairY \
    {w 2 l 1 nf 10 viagl 100 viagr 100}
place xload sky130_fd_pr__nfet_01v8_lvt 0 $loadY \
    {w 2.5 l 2 nf 10 viagl 100 viagr 100}
place xtail sky130_fd_pr__pfet_01v8 $tailX $pairY \
    {w 3 l 20 nf 1 viagl 100 viagr 100}
place xpdout sky130_fd_pr__nfet_01v8 0 $pdY \
    {w 0.5 l 20 nf 1 viagl 100 viagr 100}
place xclamp sky130_fd_pr__nfet_01v8_lvt $tailX $loadY \
    {w 0.42 l 1 nf 1 viagl 100 viagr 100}

# ------------------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------------------
# strips: tail at the ends and between A and B, mir inside A, out inside B
foreach k {0 1 3 5 7 9 10} {
    via1 [pairStrip $k] 0
}
foreach k {2 8} {
    via1 [pairStrip $k] 0.75
}
foreach k {4 6} {
    via1 [pairStrip $k] -0.75
}
rect metal2 [expr {[pairStrip 0] - 0.16}] -0.15 [expr {$tailX - 10.145 + 0.16}] 0.15
rect metal2 [expr {[pairStrip 2] - 0.16}] 0.6 [expr {[pairStrip 8] + 0.16}] 0.9
rect metal2 [expr {[pairStrip 4] - 0.16}] -0.9 [expr {[pairStrip 6] + 0.16}] -0.6

# n-well ring on vdd, joined to the tail's ring
rect metal1 6.9 -2.05 [expr {$tailX - 10.6}] -1.75

# A gates from the top pads, B gates from the bottom pads
foreach {first last} {1 2 7 8} {
    rect metal1 [expr {[pairGate $first] - 0.48}] 1.205 [expr {[pairGate $last] + 0.48}] 1.6
    via1 [pairGate $first] 1.4
    via1 [pairGate $last] 1.4
}
rect metal1 [expr {[pairGate 3] - 0.48}] -1.6 [expr {[pairGate 6] + 0.48}] -1.205
foreach j {3 4 5 6} {
    via1 [pairGate $j] -1.4
}
pin inp metal2 [expr {[pairGate 1] - 0.48}] 1.24 [expr {[pairGate 8] + 0.48}] 1.56
pin inn metal2 [expr {[pairGate 3] - 0.48}] -1.56 [expr {[pairGate 6] + 0.48}] -1.24

# end dummies: gate to the outer strip
rect metal1 [expr {[pairStrip 0] - 0.115}] 0.95 [expr {[pairStrip 0] + 0.55}] 1.435
rect metal1 [expr {[pairStrip 10] - 0.55}] 0.95 [expr {[pairStrip 10] + 0.115}] 1.435

# ------------------------------------------------------------------------------
# Tail
# ------------------------------------------------------------------------------
via1 [expr {$tailX - 10.145}] 0
rect metal1 [expr {$tailX + 10.03}] -0.2 [expr {$tailX + 10.83}] 0.2
pin vdd metal1 [expr {$tailX + 10.6}] -2.305 [expr {$tailX + 10.83}] 2.305
pin vg metal1 [expr {$tailX - 9.98}] 1.705 [expr {$tailX + 9.98}] 1.935

# ------------------------------------------------------------------------------
# Mirror load
# ------------------------------------------------------------------------------
foreach k {0 1 3 5 7 9 10} {
    via1 [loadStrip $k] [expr {$loadY - 0.95}]
}
foreach k {2 8} {
    via1 [loadStrip $k] [expr {$loadY + 0.95}]
}
foreach k {4 6} {
    via1 [loadStrip $k] $loadY
}
rect metal2 [expr {[loadStrip 2] - 0.16}] [expr {$loadY + 0.8}] \
    [expr {[loadStrip 8] + 0.16}] [expr {$loadY + 1.8}]

# p-tap ring joined to the end strips
rect metal1 -12.135 [expr {$loadY - 0.2}] [expr {[loadStrip 0] + 0.115}] [expr {$loadY + 0.2}]
rect metal1 [expr {[loadStrip 10] - 0.115}] [expr {$loadY - 0.2}] 12.135 [expr {$loadY + 0.2}]

# active gates on one bar, tied to the diode drains
rect metal1 [expr {[loadGate 1] - 0.98}] [expr {$loadY + 1.41}] \
    [expr {[loadGate 8] + 0.98}] [expr {$loadY + 1.8}]
foreach j {2 4 5 7} {
    via1 [loadGate $j] [expr {$loadY + 1.605}]
}

# end dummies: gate to the outer strip
rect metal1 [expr {[loadStrip 0] - 0.115}] [expr {$loadY + 1.1}] \
    [expr {[loadStrip 0] + 0.55}] [expr {$loadY + 1.64}]
rect metal1 [expr {[loadStrip 10] - 0.55}] [expr {$loadY + 1.1}] \
    [expr {[loadStrip 10] + 0.115}] [expr {$loadY + 1.64}]

pin vss metal2 [expr {[loadStrip 0] - 0.16}] [expr {$loadY - 1.1}] \
    [expr {[loadStrip 10] + 0.16}] [expr {$loadY - 0.8}]
pin out metal2 [expr {[loadStrip 4] - 0.16}] [expr {$loadY - 0.15}] \
    [expr {10.145 + 0.185}] [expr {$loadY + 0.15}]

# ------------------------------------------------------------------------------
# Power-down switch
# ------------------------------------------------------------------------------
via1 -10.145 $pdY
via1  10.145 $pdY
rect metal1 -10.83 [expr {$pdY - 0.2}] -10.03 [expr {$pdY + 0.2}]
pin pd metal1 -9.98 [expr {$pdY - 0.64}] 9.98 [expr {$pdY - 0.41}]

# ------------------------------------------------------------------------------
# Release clamp
# ------------------------------------------------------------------------------
# source to the tail line, drain to the tail's vdd ring, gate to out
set clampS [expr {$tailX - 0.645}]
set clampD [expr {$tailX + 0.645}]
via1 $clampS $loadY
rect metal2 [expr {$clampS - 0.16}] -3.15 [expr {$clampS + 0.16}] $loadY
rect metal2 [expr {$tailX - 10.145 - 0.16}] -3.15 [expr {$clampS + 0.16}] -2.85
rect metal2 [expr {$tailX - 10.145 - 0.16}] -3.15 [expr {$tailX - 10.145 + 0.16}] 0.15
via1 $clampD $loadY
rect metal2 [expr {$clampD - 0.16}] [expr {$loadY - 0.15}] [expr {$tailX + 10.715 + 0.16}] [expr {$loadY + 0.15}]
rect metal2 [expr {$tailX + 10.715 - 0.16}] $loadY [expr {$tailX + 10.715 + 0.16}] -1.8
via1 [expr {$tailX + 10.715}] -1.8
via1 $tailX [expr {$loadY - 0.485}]
rect metal2 9.96 [expr {$loadY - 0.635}] [expr {$tailX + 0.16}] [expr {$loadY - 0.335}]
rect metal2 9.96 [expr {$loadY - 0.635}] 10.33 $loadY

# ------------------------------------------------------------------------------
# Links between rows
# ------------------------------------------------------------------------------
# out from the pair to the load and on to the switch drain
via2 0 -0.75
via2 0 $loadY
rect metal3 -0.165 $loadY 0.165 -0.75
via2 10.145 $loadY
via2 10.145 $pdY
rect metal3 9.98 $pdY 10.31 $loadY

# mir from the pair drains to the load
foreach k {2 8} {
    set x [pairStrip $k]
    via2 $x 0.75
    via2 $x [expr {$loadY + 1.3}]
    rect metal3 [expr {$x - 0.165}] [expr {$loadY + 1.3}] [expr {$x + 0.165}] 0.75
}

# vss from the switch source to the load
via2 -10.145 $pdY
via2 -10.145 [expr {$loadY - 0.95}]
rect metal3 -10.31 $pdY -9.98 [expr {$loadY - 0.95}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
gds write gb_ota
quit -noprompt
