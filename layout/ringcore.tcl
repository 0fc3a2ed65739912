# ==============================================================================
# ringcore.tcl -- ring core: ring, capacitor arrays and fine drivers
# ==============================================================================
# Run by make from build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/ringcore.tcl

set here [file dirname [file normalize [info script]]]
foreach part {devices delaycell ring capunit array finedriver fineblock} {
    source [file join $here $part.tcl]
}
snap internal

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

set ringpins  [rc::draw_ring]
set arraypins [rc::draw_array]
set finepins  [rc::draw_fineblock]

# ------------------------------------------------------------------------------
# Wiring helpers of the top
# ------------------------------------------------------------------------------

# port rectangle of a placed block, in the top's coordinates
proc rc::at {pins name dx dy} {
    lassign [dict get $pins $name] x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# place a block cell with its origin at (x, y)
proc rc::put {cell inst x y} {
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $inst
    select clear
}

# A dogleg between two pins facing each other across a channel: vertical on
# layer V at each pin's x, horizontal on layer H at the track's y.
proc rc::dogleg {x1 y1 x2 y2 ytrack width vlayer hlayer vvia} {
    set h [expr {$width / 2.0}]
    rc::rect $vlayer [expr {$x1 - $h}] $y1 [expr {$x1 + $h}] [expr {$ytrack + $h}]
    rc::rect $vlayer [expr {$x2 - $h}] [expr {$ytrack - $h}] [expr {$x2 + $h}] $y2
    rc::rect $hlayer [expr {min($x1,$x2) - $h}] [expr {$ytrack - $h}] \
                     [expr {max($x1,$x2) + $h}] [expr {$ytrack + $h}]
    rc::rect $vvia [expr {$x1 - $h}] [expr {$ytrack - $h}] [expr {$x1 + $h}] [expr {$ytrack + $h}]
    rc::rect $vvia [expr {$x2 - $h}] [expr {$ytrack - $h}] [expr {$x2 + $h}] [expr {$ytrack + $h}]
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Ring at the bottom, each node pair's array column over its own stage, the
# fine drivers above the array. Supply straps run up both sides.

load ringcore
select top cell

set ringTop  [lindex [dict get $ringpins o1p] 3]
set arrayY   [expr {$ringTop + 3.0}]
set arrayTop [expr {$arrayY + [lindex [dict get $arraypins vss_top] 3]}]
set width    [lindex [dict get $ringpins vss] 2]

rc::put rc_ring  ring  0 0
rc::put rc_array array 0 $arrayY

# ------------------------------------------------------------------------------
# Ring nodes
# ------------------------------------------------------------------------------
# The ring's met4 pins rise straight into the array's met5 trunks above them.
foreach node {o1p o1n o2p o2n o3p o3n} {
    lassign [rc::at $ringpins $node 0 0] x1 y1 x2 y2
    lassign [rc::at $arraypins $node 0 $arrayY] ax1 ay1 ax2 ay2
    rc::rect metal4 $x1 $y1 $x2 $ay2
    rc::rect via4 $x1 [expr {$ay1 + 0.2}] $x2 [expr {$ay2 - 0.2}]
    rc::pin $node metal4 $x1 [expr {$y2 + 0.5}] $x2 [expr {$ay1 - 0.5}]
}

# ------------------------------------------------------------------------------
# Bias and code inputs
# ------------------------------------------------------------------------------

foreach name {vbf vbn vbp} {
    rc::pin $name metal2 {*}[rc::at $ringpins $name 0 0]
}
foreach name {c0 c1 c2 c3 c4} {
    rc::pin $name metal2 {*}[rc::at $arraypins $name 0 $arrayY]
}

# ------------------------------------------------------------------------------
# Fine drivers
# ------------------------------------------------------------------------------
# Centred over the array. Each gate line rises from the array on metal 3,
# crosses the channel on its own metal-2 track and rises on into its driver.

set fineW   [lindex [dict get $finepins vss] 2]
set fineX   [expr {round(($width - $fineW) / 2.0 * 10) / 10.0}]
set gates   {}
foreach i {0 1 2 3 4 5 6 7 8 9 10 11} { lappend gates g$i gb$i }
set pitch   0.8
set fineY   [expr {$arrayTop + 2.0 + $pitch * [llength $gates] + 2.0}]

rc::put rc_fine fine $fineX $fineY

set track [expr {$arrayTop + 2.0}]
foreach name $gates {
    lassign [rc::at $arraypins $name 0 $arrayY] ax1 ay1 ax2 ay2
    lassign [rc::at $finepins $name $fineX $fineY] fx1 fy1 fx2 fy2
    rc::rect metal3 $ax1 $ay1 $ax2 [expr {$track + 0.2}]
    rc::rect metal3 $fx1 [expr {$track - 0.2}] $fx2 $fy2
    rc::rect metal2 [expr {min($ax1,$fx1)}] [expr {$track - 0.2}] [expr {max($ax2,$fx2)}] [expr {$track + 0.2}]
    rc::rect via2 $ax1 [expr {$track - 0.2}] $ax2 [expr {$track + 0.2}]
    rc::rect via2 $fx1 [expr {$track - 0.2}] $fx2 [expr {$track + 0.2}]
    set track [expr {$track + $pitch}]
}

foreach name {f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11} {
    rc::pin $name metal3 {*}[rc::at $finepins $name $fineX $fineY]
}
rc::pin fast metal2 {*}[rc::at $finepins fast $fineX $fineY]

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------
# Two metal-3 straps up the right side tie every block's rails. Rails of metal
# 1 or metal 2 run out to them and drop through a via stack.

set vssX  [expr {max($width, $fineX + $fineW) + 3.0}]
set vddX  [expr {$vssX + 5.0}]
set strapTop [expr {$fineY + [lindex [dict get $finepins vdd] 3]}]
rc::rect metal3 $vssX 0 [expr {$vssX + 3.0}] $strapTop
rc::rect metal3 $vddX 0 [expr {$vddX + 3.0}] $strapTop

proc rc::tap_rail {layer rail strapX} {
    lassign $rail x1 y1 x2 y2
    rc::rect $layer $x2 $y1 [expr {$strapX + 3.0}] $y2
    set c [list [expr {$strapX + 0.2}] [expr {$y1 + 0.2}] [expr {$strapX + 2.8}] [expr {$y2 - 0.2}]]
    if {$layer eq "metal1"} { rc::rect via1 {*}$c }
    rc::rect via2 {*}$c
}

rc::tap_rail metal2 [rc::at $ringpins vss 0 0] $vssX
rc::tap_rail metal2 [rc::at $ringpins vdd 0 0] $vddX
rc::tap_rail metal1 [rc::at $arraypins vss 0 $arrayY] $vssX
rc::tap_rail metal1 [rc::at $arraypins vdd 0 $arrayY] $vddX
rc::tap_rail metal1 [rc::at $arraypins vss_top 0 $arrayY] $vssX
rc::tap_rail metal1 [rc::at $arraypins vdd_top 0 $arrayY] $vddX
rc::tap_rail metal1 [rc::at $finepins vss $fineX $fineY] $vssX
rc::tap_rail metal1 [rc::at $finepins vdd $fineX $fineY] $vddX

rc::pin vss metal3 $vssX 0 [expr {$vssX + 3.0}] 4.0
rc::pin vdd metal3 $vddX 0 [expr {$vddX + 3.0}] 4.0

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

gds write ringcore.gds
save ringcore
quit -noprompt
