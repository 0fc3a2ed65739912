# ==============================================================================
# ring.tcl -- three-stage differential ring (rc_ring)
# ==============================================================================

# p-tap ring side with licon, mcon and met1 along it
proc rc::tapside {x1 y1 x2 y2} {
    rc::rect psubdiff $x1 $y1 $x2 $y2
    set h [expr {($x2 - $x1) > ($y2 - $y1)}]
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    # contacts stop short of the corners, so li overlaps each by 0.1 at its ends
    if {$h} {
        set c [list [expr {$x1 + 1.0}] [expr {$ym - 0.085}] [expr {$x2 - 1.0}] [expr {$ym + 0.085}]]
        rc::rect locali [expr {$x1 + 0.9}] [expr {$ym - 0.085}] [expr {$x2 - 0.9}] [expr {$ym + 0.085}]
    } else {
        set c [list [expr {$xm - 0.085}] [expr {$y1 + 1.0}] [expr {$xm + 0.085}] [expr {$y2 - 1.0}]]
        rc::rect locali [expr {$xm - 0.085}] [expr {$y1 + 0.9}] [expr {$xm + 0.085}] [expr {$y2 - 0.9}]
    }
    rc::rect psubdiffcont {*}$c
    rc::mcon $c
}

proc rc::draw_ring {} {
    set sp [rc::draw_delaycell]
    load rc_ring
    select top cell
    snap internal

    # floor plan
    set margin 1.5
    set pitch  90.2
    set xin  [rc::cx [dict get $sp inp]]
    set xip  [rc::cx [dict get $sp inn]]
    set xon  [rc::cx [dict get $sp outn]]
    set xop  [rc::cx [dict get $sp outp]]
    set y0   [expr {$margin + [lindex [dict get $sp vdd] 3]}]
    set top  [expr {$y0 + 10.8}]
    set wide [expr {2 * $margin + 3 * $pitch}]

    # stages
    for {set k 0} {$k < 3} {incr k} {
        set x0 [expr {$margin + $k * $pitch}]
        getcell rc_stage child 0 0 parent [format %.3fum $x0] [format %.3fum $margin]
        identify x[expr {$k + 1}]
        select clear
        set xs($k) $x0
    }

    # Stage verticals up to met4 above the vdd rail. Each pair's two wires are
    # kept equal in length by the heights of their tracks: from output to the
    # next input a wire runs up, across and down, so a track higher by half the
    # difference of the horizontal runs balances the pair.
    set pins [dict create]
    for {set k 0} {$k < 3} {incr k} {
        foreach x [list $xin $xip $xon $xop] {
            set x [expr {$xs($k) + $x}]
            rc::rect metal3 [expr {$x - 0.25}] [expr {$y0 - 0.5}] [expr {$x + 0.25}] [expr {$y0 + 0.4}]
            rc::v3 $x [expr {$y0 + 0.4}]
        }
        set n [expr {$k + 1}]
        foreach p [list o${n}n o${n}p] x [list $xon $xop] {
            set x [expr {$xs($k) + $x}]
            rc::rect metal4 [expr {$x - 0.8}] [expr {$y0 + 0.15}] [expr {$x + 0.8}] $top
            dict set pins $p [list [expr {$x - 0.8}] [expr {$top - 1.6}] [expr {$x + 0.8}] $top]
        }
    }

    # tracks: net, source stage and offset, sink stage and offset, height above the rail
    set tracks [list \
        o1n 0 $xon 1 $xip 1.5 \
        o1p 0 $xop 1 $xin 5.065 \
        o2n 1 $xon 2 $xip 2.5 \
        o2p 1 $xop 2 $xin 6.065 \
        o3p 2 $xop 0 $xip 7.065 \
        o3n 2 $xon 0 $xin 9.5]
    set lengths [dict create]
    foreach {net ks xa kt xb h} $tracks {
        set x1 [expr {$xs($ks) + $xa}]
        set x2 [expr {$xs($kt) + $xb}]
        set y [expr {$y0 + $h}]
        rc::rect metal3 [expr {min($x1, $x2) - 0.25}] [expr {$y - 0.25}] [expr {max($x1, $x2) + 0.25}] [expr {$y + 0.25}]
        rc::v3 $x1 $y
        rc::v3 $x2 $y
        rc::rect metal4 [expr {$x2 - 0.25}] [expr {$y0 + 0.15}] [expr {$x2 + 0.25}] [expr {$y + 0.25}]
        dict set lengths $net [expr {abs($x2 - $x1) + 2 * ($h - 0.4)}]
    }
    variable ringlengths $lengths

    # rails across the whole block, bias buses out to the left edge
    foreach n {vss vdd} {
        lassign [dict get $sp $n] a y1 b y2
        set y1 [expr {$y1 + $margin}]; set y2 [expr {$y2 + $margin}]
        rc::rect metal2 0 $y1 $wide $y2
        dict set pins $n [list 0 $y1 $wide $y2]
    }
    foreach n {vbf vbn vbp} {
        lassign [dict get $sp $n] a y1 b y2
        set y1 [expr {$y1 + $margin}]; set y2 [expr {$y2 + $margin}]
        rc::rect metal2 0 $y1 [expr {$margin + 0.5}] $y2
        dict set pins $n [list 0 $y1 1.0 $y2]
    }

    # p-tap ring tied to vss
    set a 0.3; set b 0.8
    rc::tapside $a $a [expr {$wide - $a}] $b
    rc::tapside $a [expr {$top - $b}] [expr {$wide - $a}] [expr {$top - $a}]
    rc::tapside $a $a $b [expr {$top - $a}]
    rc::tapside [expr {$wide - $b}] $a [expr {$wide - $a}] [expr {$top - $a}]
    for {set k 0} {$k <= 6} {incr k} {
        set x [expr {2.0 + $k * ($wide - 4.0) / 6.0}]
        rc::rect metal1 [expr {$x - 0.3}] $a [expr {$x + 0.3}] [expr {$margin + 0.5}]
    }

    # ports
    foreach n {vdd vss vbf vbn vbp} { rc::pin $n metal2 {*}[dict get $pins $n] }
    foreach n {o1p o1n o2p o2n o3p o3n} { rc::pin $n metal4 {*}[dict get $pins $n] }

    save rc_ring
    return $pins
}
