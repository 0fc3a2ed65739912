# ==============================================================================
# array.tcl -- coarse and fine capacitor array with bit drivers
# ==============================================================================

namespace eval rc::array {
    # Rows from the bottom: a code bit, or f for a row of fine units. The coarse
    # rows mirror about the column centre, so every bit's centroid sits there.
    variable order {f f 4 4 4 4 4 4 4 4 3 3 3 3 2 2 1 0 1 2 2 3 3 3 3 4 4 4 4 4 4 4 4 f f}

    # driver stage sizes: bit {na pa nb pb}
    variable stages {
        0 {0.42 0.84 0.42 0.84}
        1 {0.42 0.84 0.42 0.84}
        2 {0.84 0.84 1    2}
        3 {1    0.84 2    4}
        4 {2    0.84 4    8}
    }

    # Each node-pair column stands over its ring stage, n trunk left of p,
    # with the trunks on the x of the ring's node pins. The units are mirrored
    # for it.
    variable width      273.6
    variable pairX0     62.5
    variable stagePitch 90.2
    variable trunkGap   6.0
    variable trunkW     2.0

    # channels (um)
    variable busX0    1.2
    variable pitch    0.8

    # bottom section (um)
    variable vssRail  {0.0 2.0}
    variable codeY0   2.4
    variable nBot     5.8
    variable gateY    12.3
    variable pBot     12.8
    variable vddRail  {23.5 25.5}
    variable trackY0  26.2
    variable rowY0    34.4

    # driver columns (um)
    variable drvX0    17.0
    variable stageDx  3.6
    variable bitDx    7.8
}

proc rc::array::centred {layer x y hw hh} {
    rc::rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc rc::array::via1 {x y} {
    centred metal1 $x $y 0.2 0.2
    centred metal2 $x $y 0.2 0.2
    centred via1   $x $y 0.13 0.13
}

proc rc::array::via2 {x y} {
    centred metal2 $x $y 0.23 0.23
    centred metal3 $x $y 0.25 0.25
    centred via2   $x $y 0.16 0.16
}

# port rectangles rounded to the 5 nm grid
proc rc::array::tidy {ports} {
    set out [dict create]
    dict for {name r} $ports {
        set rounded {}
        foreach v $r { lappend rounded [format %.3f $v] }
        dict set out $name $rounded
    }
    return $out
}

# metal1 line up to metal3 at height y: via1 at x1, via2 at x2
proc rc::array::stack {x1 x2 y} {
    via1 $x1 $y
    via2 $x2 $y
    rc::rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# widen an unused gate pad to the metal1 minimum area
proc rc::array::padfill {pad dir} {
    lassign $pad x1 y1 x2 y2
    if {$dir > 0} {
        rc::rect metal1 [expr {$x1 - 0.06}] $y1 [expr {$x2 + 0.06}] [expr {$y2 + 0.14}]
    } else {
        rc::rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.14}] [expr {$x2 + 0.06}] $y2
    }
}

# ------------------------------------------------------------------------------
# Inverter
# ------------------------------------------------------------------------------
# The nfet sits above the code lines and the pfet above the gate row. Returns
# the x of the drain column and its top.
proc rc::array::inverter {name x wn wp} {
    variable nBot
    variable pBot
    variable gateY
    variable vssRail
    variable vddRail

    set cyn [expr {$nBot + $wn / 2.0 + 1.05}]
    set cyp [expr {$pBot + $wp / 2.0 + 1.095}]
    set n [rc::dev xdn$name nfet_01v8 $x $cyn w $wn l 0.15 nf 1]
    set p [rc::dev xdp$name pfet_01v8 $x $cyp w $wp l 0.15 nf 1]

    # sources and guards to the rails
    lassign [dict get $n sd] ns nd
    lassign [dict get $p sd] ps pd
    rc::rect metal1 [expr {$x - 1.55}] [expr {$cyn - 0.15}] [expr {[lindex $ns 2] + 0.03}] [expr {$cyn + 0.15}]
    rc::rect metal1 [expr {$x - 1.55}] [lindex $vssRail 1] [expr {$x - 1.25}] [expr {$cyn + 0.15}]
    centred viali [expr {$x - 0.79}] $cyn 0.085 0.085
    rc::rect metal1 [expr {$x - 1.55}] [expr {$cyp - 0.15}] [expr {[lindex $ps 2] + 0.03}] [expr {$cyp + 0.15}]
    rc::rect metal1 [expr {$x - 1.55}] [expr {$cyp - 0.15}] [expr {$x - 1.25}] [lindex $vddRail 0]
    centred viali [expr {$x - 0.79}] $cyp 0.085 0.085

    # drains
    set top [expr {$cyp + 1.0}]
    rc::rect metal1 [expr {[lindex $nd 0] - 0.03}] [expr {$cyn - 0.15}] [expr {$x + 1.55}] [expr {$cyn + 0.15}]
    rc::rect metal1 [expr {[lindex $pd 0] - 0.03}] [expr {$cyp - 0.15}] [expr {$x + 1.55}] [expr {$cyp + 0.15}]
    rc::rect metal1 [expr {$x + 1.25}] [expr {$cyn - 0.15}] [expr {$x + 1.55}] $top

    # gates
    lassign [lsort -real -index 1 [dict get $n gate]] nlow nhigh
    lassign [lsort -real -index 1 [dict get $p gate]] plow phigh
    rc::rect metal1 [expr {$x - 0.145}] [lindex $nhigh 1] [expr {$x + 0.145}] [lindex $plow 3]
    padfill $nlow -1
    padfill $phigh 1

    return [list [expr {$x + 1.4}] $top]
}

# ------------------------------------------------------------------------------
# Bit driver
# ------------------------------------------------------------------------------
# Returns the output stubs' feet {cb {x y} en {x y}} and the input {x y}.
proc rc::array::driver {bit x} {
    variable stages
    variable stageDx
    variable gateY
    lassign [dict get $stages $bit] na pa nb pb

    set xb [expr {$x + $stageDx}]
    lassign [inverter ${bit}a $x  $na $pa] cbX cbTop
    lassign [inverter ${bit}b $xb $nb $pb] enX enTop

    # stage link and input
    rc::rect metal1 [expr {$cbX - 0.15}] [expr {$gateY - 0.15}] $xb [expr {$gateY + 0.15}]
    set inX [expr {$x - 1.9}]
    rc::rect metal1 $inX [expr {$gateY - 0.15}] $x [expr {$gateY + 0.15}]
    via1 $inX $gateY
    via2 $inX [expr {$gateY - 0.6}]
    rc::rect metal2 [expr {$inX - 0.2}] [expr {$gateY - 0.6}] [expr {$inX + 0.2}] $gateY

    # outputs up to metal3
    set out [dict create]
    foreach name {cb en} ox [list $cbX $enX] otop [list $cbTop $enTop] {
        set y1 [expr {$otop - 0.2}]
        set y2 [expr {$otop + 0.4}]
        via1 $ox $y1
        via2 $ox $y2
        rc::rect metal2 [expr {$ox - 0.2}] $y1 [expr {$ox + 0.2}] $y2
        dict set out $name [list $ox $y2]
    }
    dict set out in [list $inX [expr {$gateY - 0.6}]]
    return $out
}

# ------------------------------------------------------------------------------
# Array cell
# ------------------------------------------------------------------------------
proc rc::draw_array {} {
    namespace upvar ::rc::array order order width width pairX0 pairX0 \
        stagePitch stagePitch busX0 busX0 pitch pitch vssRail vssRail \
        codeY0 codeY0 vddRail vddRail trackY0 trackY0 rowY0 rowY0 \
        drvX0 drvX0 bitDx bitDx

    set unit [rc::draw_capunit]
    set uw $::rc::unit::width
    set uh $::rc::unit::height

    load rc_array
    set ports [dict create]

    # x plan
    set axes {}
    set colX {}
    for {set c 0} {$c < 3} {incr c} {
        set axis [expr {$pairX0 + $c * $stagePitch}]
        lappend axes $axis
        lappend colX [expr {$axis - $uw / 2.0}]
    }

    # supply straps: one pair left of the drivers, one in each gap, one at the right edge
    set straps [list {9.0 10.2} vss {10.8 12.0} vdd]
    for {set c 0} {$c < 2} {incr c} {
        set mid [expr {([lindex $colX $c] + $uw + [lindex $colX [expr {$c + 1}]]) / 2.0}]
        lappend straps [list [expr {$mid - 2.6}] [expr {$mid - 0.6}]] vdd
        lappend straps [list [expr {$mid + 0.6}] [expr {$mid + 2.6}]] vss
    }
    set edge [expr {$width - 0.8}]
    lappend straps [list [expr {$edge - 5.2}] [expr {$edge - 3.2}]] vdd
    lappend straps [list [expr {$edge - 2.0}] $edge] vss

    # y plan
    set nrows [llength $order]
    set rowsTop [expr {$rowY0 + $nrows * $uh}]
    set vddTop [list [expr {$rowsTop + 0.3}] [expr {$rowsTop + 2.3}]]
    set vssTop [list [expr {$rowsTop + 2.8}] [expr {$rowsTop + 4.8}]]
    set height [lindex $vssTop 1]

    # rails
    foreach {name key r} [list vss vss $vssRail vdd vdd $vddRail vdd vdd_top $vddTop vss vss_top $vssTop] {
        rc::pin $name metal1 0 [lindex $r 0] $width [lindex $r 1]
        dict set ports $key [list 0 [lindex $r 0] $width [lindex $r 1]]
    }

    # straps to the rails
    foreach {s net} $straps {
        lassign $s x1 x2
        rc::rect metal3 $x1 [lindex $vssRail 0] $x2 $height
        if {$net eq "vss"} {
            set rails [list $vssRail $vssTop]
        } else {
            set rails [list $vddRail $vddTop]
        }
        foreach r $rails {
            foreach dy {0.5 1.5} {
                rc::array::stack [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] [expr {[lindex $r 0] + $dy}]
            }
        }
    }

    # ------------------------------------------------------------------------
    # Bit drivers, tracks and bus
    # ------------------------------------------------------------------------
    set bus [dict create]
    for {set k 0} {$k < 5} {incr k} {
        set d [rc::array::driver $k [expr {$drvX0 + $k * $bitDx}]]

        # code input from the left edge
        set y [expr {$codeY0 + 0.7 * $k}]
        lassign [dict get $d in] ix iy
        rc::rect metal3 [expr {$ix - 0.2}] $y [expr {$ix + 0.2}] $iy
        rc::array::via2 $ix $y
        rc::rect metal2 0 [expr {$y - 0.15}] $ix [expr {$y + 0.15}]
        rc::pin c$k metal2 0 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]
        dict set ports c$k [list 0 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]]

        foreach name {cb en} j [list [expr {2 * $k}] [expr {2 * $k + 1}]] {
            lassign [dict get $d $name] ox oy
            set ty [expr {$trackY0 + $pitch * $j}]
            set bx [expr {$busX0 + $pitch * $j}]
            rc::rect metal3 [expr {$ox - 0.2}] $oy [expr {$ox + 0.2}] $ty
            rc::array::via2 $ox $ty
            rc::rect metal2 $bx [expr {$ty - 0.15}] $ox [expr {$ty + 0.15}]
            rc::array::via2 $bx $ty
            dict set bus $name$k [list $bx $ty]
        }
    }

    # ------------------------------------------------------------------------
    # Unit rows
    # ------------------------------------------------------------------------
    set fine 0
    set top [dict create]
    set busTop [dict create]
    for {set r 0} {$r < $nrows} {incr r} {
        set bit [lindex $order $r]
        set y0 [expr {$rowY0 + $r * $uh}]
        for {set c 0} {$c < 3} {incr c} {
            set x0 [lindex $colX $c]
            getcell rc_unit h child [format %.3fum $uw] 0 parent [format %.3fum $x0] [format %.3fum $y0]
            identify u${r}_$c
            select clear
            foreach side {p n} {
                lassign [dict get $unit $side] a b e f
                dict lappend top $c$side [list [expr {$x0 + $uw - $e}] [expr {$y0 + $b}] [expr {$x0 + $uw - $a}] [expr {$y0 + $f}]]
            }
        }

        # supplies across the row
        foreach name {vss vdd} {
            lassign [dict get $unit $name] a b e f
            set ym [expr {$y0 + ($b + $f) / 2.0}]
            rc::rect metal1 [lindex $straps 0 0] [expr {$y0 + $b}] $edge [expr {$y0 + $f}]
            foreach {s net} $straps {
                if {$net eq $name} {
                    rc::array::stack [expr {[lindex $s 0] + 0.3}] [expr {[lindex $s 1] - 0.3}] $ym
                }
            }
        }

        if {$bit ne "f"} {
            # code lines from the bus across the three columns
            foreach name {en cb} port {en enb} {
                lassign [dict get $unit $port] a b e f
                set ym [expr {$y0 + ($b + $f) / 2.0}]
                lassign [dict get $bus $name$bit] bx by
                rc::rect metal2 [expr {$bx - 0.2}] [expr {$y0 + $b}] [expr {[lindex $colX 2] + $uw}] [expr {$y0 + $f}]
                rc::array::via2 $bx $ym
                dict set busTop $name$bit $ym
            }
            continue
        }

        # fine units: gate lines up their column's channel to the top edge
        set frow [expr {$fine / 3}]
        for {set c 0} {$c < 3} {incr c} {
            set i [expr {$frow * 3 + $c}]
            set x0 [lindex $colX $c]
            foreach name {g gb} port {en enb} m [list [expr {2 * $frow}] [expr {2 * $frow + 1}]] {
                lassign [dict get $unit $port] a b e f
                set ym [expr {$y0 + ($b + $f) / 2.0}]
                set lx [expr {$x0 + $uw + 1.2 + $pitch * $m}]
                rc::rect metal2 [expr {$x0 + $uw}] [expr {$y0 + $b}] [expr {$lx + 0.2}] [expr {$y0 + $f}]
                rc::array::via2 $lx $ym
                rc::rect metal3 [expr {$lx - 0.2}] $ym [expr {$lx + 0.2}] $height
                rc::pin $name$i metal3 [expr {$lx - 0.2}] [expr {$height - 1.0}] [expr {$lx + 0.2}] $height
                dict set ports $name$i [list [expr {$lx - 0.2}] [expr {$height - 1.0}] [expr {$lx + 0.2}] $height]
            }
        }
        incr fine 3
    }

    # bus lines up to their last row
    dict for {name foot} $bus {
        lassign $foot bx by
        if {[dict exists $busTop $name]} {
            rc::rect metal3 [expr {$bx - 0.2}] $by [expr {$bx + 0.2}] [dict get $busTop $name]
        }
    }

    # ------------------------------------------------------------------------
    # Ring node trunks
    # ------------------------------------------------------------------------
    # The trunks sit off the top plate contacts' centres. Each via4 is moved
    # towards its contact's centre, because Magic flags the sliver of contact
    # left between the via and the contact's edge when under 0.32 um.
    set hw [expr {$::rc::array::trunkW / 2.0}]
    for {set c 0} {$c < 3} {incr c} {
        foreach side {n p} sign {-1 1} {
            set name o[expr {$c + 1}]$side
            set plates [dict get $top $c$side]
            set tx [expr {[lindex $axes $c] + $sign * $::rc::array::trunkGap / 2.0}]
            set last [lindex $plates end]
            rc::rect metal5 [expr {$tx - $hw}] 0 [expr {$tx + $hw}] [lindex $last 3]
            set vx [expr {$tx + $sign * ($hw - 0.8)}]
            foreach pl $plates {
                if {$vx - 0.6 < [lindex $pl 0] || $vx + 0.6 > [lindex $pl 2]} {
                    error "array: trunk $name at $tx misses its top plate"
                }
                rc::array::centred via4 $vx [rc::cy $pl] 0.6 1.5
            }
            rc::pin $name metal5 [expr {$tx - $hw}] 0 [expr {$tx + $hw}] 2.0
            dict set ports $name [list [expr {$tx - $hw}] 0 [expr {$tx + $hw}] 2.0]
        }
    }

    save rc_array
    return [rc::array::tidy $ports]
}
