# ==============================================================================
# devices.tcl -- placing the kit's generated devices in the ring core
# ==============================================================================
# Sourced by ringcore.tcl. Each device is drawn by the kit's own generator
# (magic::gencell_makecell, sky130A.tcl) and placed by its centre. Its
# terminals are read back from the generated cell, so that the block scripts
# wire fingers, plates and resistor heads where the generator put them.
# Coordinates are in um; Magic's internal unit here is 5 nm.

namespace eval rc {
    variable cache [dict create]
}

# um to internal units
proc rc::i {x} {
    return [expr {int(round($x * 200.0))}]
}

# paint one rectangle of a layer (um)
proc rc::rect {layer x1 y1 x2 y2} {
    box values [rc::i [expr {min($x1,$x2)}]] [rc::i [expr {min($y1,$y2)}]] \
               [rc::i [expr {max($x1,$x2)}]] [rc::i [expr {max($y1,$y2)}]]
    paint $layer
}

# a label on a port, on a metal layer, over the given rectangle (um)
proc rc::pin {name layer x1 y1 x2 y2} {
    rc::rect $layer $x1 $y1 $x2 $y2
    box values [rc::i [expr {min($x1,$x2)}]] [rc::i [expr {min($y1,$y2)}]] \
               [rc::i [expr {max($x1,$x2)}]] [rc::i [expr {max($y1,$y2)}]]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

# rectangles of each layer in a generated cell's file: {layer {{x1 y1 x2 y2} ...}}
proc rc::readmag {cell} {
    writeall force $cell
    set f [open $cell.mag r]
    set layers [dict create]
    set layer ""
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict lappend layers $layer [list $a $b $c $d]
        }
    }
    close $f
    return $layers
}

# shift internal-unit rectangles of the cell by the centre (um), to um
proc rc::moved {rects cx cy} {
    set out {}
    foreach r $rects {
        lassign $r a b c d
        lappend out [list [expr {$a/200.0 + $cx}] [expr {$b/200.0 + $cy}] \
                          [expr {$c/200.0 + $cx}] [expr {$d/200.0 + $cy}]]
    }
    return $out
}

# Place device TYPE (a kit device name without sky130_fd_pr__) as instance INST
# with its centre at (cx, cy) um; ARGS are the generator's parameters.
# Returns a dict:
#   bbox  {x1 y1 x2 y2} of the instance
#   gate  gate contact pads (MOS), met1 over them
#   sd    source and drain strips (MOS), met1 over them, left to right
#   tap   guard ring contact rectangles (local interconnect)
#   top   top plate contact (MIM), metal 4 over it
#   bot   bottom plate's metal-4 strip (MIM); bot3 its metal-3 plate
#   term  resistor head contacts (local interconnect), in file order
proc rc::dev {inst type cx cy args} {
    variable cache
    set key [list $type {*}$args]
    if {[dict exists $cache $key]} {
        lassign [dict get $cache $key] cell layers
    } else {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
        set layers [rc::readmag $cell]
        dict set cache $key [list $cell $layers]
    }
    getcell $cell child 0 0 parent [format %.3fum $cx] [format %.3fum $cy]
    identify $inst
    select clear
    set d [dict create]
    set all {}
    foreach {layer rects} $layers { if {$layer ne "checkpaint"} { lappend all {*}$rects } }
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $all {
        lassign $r a b c e
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$e)}]
    }
    dict set d bbox [lindex [rc::moved [list [list $x1 $y1 $x2 $y2]] $cx $cy] 0]
    foreach {key layer} {gate polycont tap psubdiffcont tap nsubdiffcont \
                         top mimcapcontact bot via3 bot3 metal3 term xpolycontact} {
        if {[dict exists $layers $layer]} {
            dict lappend d $key {*}[rc::moved [dict get $layers $layer] $cx $cy]
        }
    }
    foreach layer {ndiffc pdiffc} {
        if {[dict exists $layers $layer]} {
            set strips [rc::moved [dict get $layers $layer] $cx $cy]
            dict set d sd [lsort -real -index 0 $strips]
        }
    }
    return $d
}

# centre of a rectangle
proc rc::cx {r} { return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] }
proc rc::cy {r} { return [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}] }
