# ==============================================================================
# capunit.tcl -- switched MIM array unit
# ==============================================================================

namespace eval rc::unit {
    # unit pitch and rows (um)
    variable width  12.8
    variable height 11.5
    variable vss    {0.0 0.6}
    variable cb     {0.85 1.25}
    variable en     {1.55 1.95}
    variable vdd    {6.0 6.5}

    # device centres in the p half
    variable kx     1.8
    variable sx     4.8
    variable dy     3.9
    variable mx     3.2
    variable my     9.05

    variable mirror 0
}

# paint in the p half's frame, mirrored onto the n half
proc rc::unit::put {layer x1 y1 x2 y2} {
    variable mirror
    variable width
    if {$mirror} {
        set x1 [expr {$width - $x1}]
        set x2 [expr {$width - $x2}]
    }
    rc::rect $layer $x1 $y1 $x2 $y2
}

# a device placed in the p half's frame; returns its terminals in that frame
proc rc::unit::place {inst type cx cy args} {
    variable mirror
    variable width
    if {!$mirror} {
        return [rc::dev $inst $type $cx $cy {*}$args]
    }
    set at [expr {$width - $cx}]
    set d [rc::dev $inst $type $at $cy {*}$args]
    select cell $inst
    sideways
    select clear
    set shift [expr {$cx - $at}]
    set out [dict create]
    dict for {key rects} $d {
        if {$key eq "bbox"} { set rects [list $rects] }
        set moved {}
        foreach r $rects {
            lassign $r a b c e
            lappend moved [list [expr {$a + $shift}] $b [expr {$c + $shift}] $e]
        }
        if {$key eq "bbox"} { set moved [lindex $moved 0] }
        dict set out $key $moved
    }
    return $out
}

# via1 with its metal pads, centred at (x, y)
proc rc::unit::via1 {x y} {
    put metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    put metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    put via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via2 with its metal pads, centred at (x, y)
proc rc::unit::via2 {x y} {
    put metal2 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    put metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    put via2   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# mcon on a tap at (x, y)
proc rc::unit::tapcon {x y} {
    put viali  [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# ------------------------------------------------------------------------------
# One half: capacitor, switch and keeper
# ------------------------------------------------------------------------------
proc rc::unit::half {side} {
    variable kx
    variable sx
    variable dy
    variable mx
    variable my
    variable cb
    variable en
    variable vdd

    set cap    [place xc$side cap_mim_m3_1 $mx $my w 4.1 l 4.1]
    set switch [place xsw$side nfet_01v8 $sx $dy w 1.5 l 0.15 nf 2]
    set keeper [place xkp$side nfet_01v8 $kx $dy w 0.42 l 0.15 nf 1]

    set cbMid  [expr {([lindex $cb 0] + [lindex $cb 1]) / 2.0}]
    set vddBot [lindex $vdd 0]
    set plate  [expr {$my - 2.25}]

    # switch sources to vss
    lassign [dict get $switch sd] s0 d1 s2
    set tapY [expr {$dy - 1.535}]
    put metal1 [expr {$sx - 0.9}] [expr {$dy - 0.75}] [expr {[lindex $s0 2] + 0.03}] [expr {$dy - 0.45}]
    put metal1 [expr {$sx - 0.9}] 0 [expr {$sx - 0.62}] [expr {$dy - 0.45}]
    put metal1 [expr {[lindex $s2 0] - 0.03}] 0 [expr {[lindex $s2 2] + 0.03}] [expr {$dy - 0.6}]
    tapcon [expr {$sx - 0.76}] $tapY
    tapcon [rc::cx $s2] $tapY

    # switch drain to the bottom plate
    set dx [rc::cx $d1]
    via1 $dx [expr {$dy - 0.35}]
    put metal2 [expr {$dx - 0.2}] [expr {$dy - 0.35}] [expr {$dx + 0.2}] [expr {$dy + 0.25}]
    via2 $dx [expr {$dy + 0.25}]
    put metal3 [expr {$dx - 0.25}] [expr {$dy + 0.25}] [expr {$dx + 0.25}] [expr {$plate + 0.5}]

    # switch gates to en
    lassign [dict get $switch gate] gtop gbot
    if {[rc::cy $gtop] < [rc::cy $gbot]} { lassign [list $gtop $gbot] gbot gtop }
    set gx [rc::cx $gbot]
    via1 $gx [expr {$dy - 1.1}]
    put metal2 [expr {$gx - 0.15}] [expr {[lindex $en 0]}] [expr {$gx + 0.15}] [expr {$dy - 1.1}]
    set gx [rc::cx $gtop]
    via1 $gx [expr {$dy + 1.15}]
    put metal2 $gx [expr {$dy + 1.0}] [expr {$sx + 1.3}] [expr {$dy + 1.3}]
    put metal2 [expr {$sx + 1.0}] [lindex $en 0] [expr {$sx + 1.3}] [expr {$dy + 1.3}]

    # keeper guard to vss
    set tapY [expr {$dy - 0.995}]
    tapcon [expr {$kx - 0.75}] $tapY
    put metal1 [expr {$kx - 0.9}] 0 [expr {$kx - 0.6}] [expr {$tapY + 0.115}]

    # keeper gate to cb
    # The unused top pad is widened to the metal1 minimum area.
    lassign [lsort -real -index 1 [dict get $keeper gate]] gb gt
    put metal1 [expr {[lindex $gt 0] - 0.06}] [lindex $gt 1] [expr {[lindex $gt 2] + 0.06}] [expr {[lindex $gt 3] + 0.14}]
    set gx [rc::cx $gb]
    put metal1 [expr {$gx - 0.2}] [expr {$cbMid - 0.2}] [expr {$gx + 0.2}] [rc::cy $gb]
    via1 $gx $cbMid

    # keeper drain to vdd, source to the bottom plate
    lassign [dict get $keeper sd] k0 k1
    put metal1 [expr {$kx - 1.6}] [expr {$dy - 0.15}] [expr {[lindex $k0 2] + 0.03}] [expr {$dy + 0.15}]
    put metal1 [expr {$kx - 1.6}] [expr {$dy - 0.15}] [expr {$kx - 1.3}] $vddBot
    put metal1 [expr {[lindex $k1 0] - 0.03}] [expr {$dy - 0.15}] [expr {$kx + 1.55}] [expr {$dy + 0.15}]
    via1 [expr {$kx + 1.35}] $dy
    put metal2 [expr {$kx + 1.15}] $dy [expr {$kx + 1.55}] [expr {$dy + 0.65}]
    via2 [expr {$kx + 1.35}] [expr {$dy + 0.65}]
    put metal3 [expr {$kx + 1.1}] [expr {$dy + 0.65}] [expr {$kx + 1.6}] [expr {$plate + 0.5}]

    return [lindex [dict get $cap top] 0]
}

# ------------------------------------------------------------------------------
# Unit cell
# ------------------------------------------------------------------------------
# Returns the port rectangles in the cell, p and n on the top plate contacts.
proc rc::draw_capunit {} {
    variable ::rc::unit::mirror
    set w $::rc::unit::width

    load rc_unit

    set ::rc::unit::mirror 0
    set top(p) [rc::unit::half p]
    set ::rc::unit::mirror 1
    set top(n) [rc::unit::half n]
    lassign $top(n) a b c d
    set top(n) [list [expr {$w - $c}] $b [expr {$w - $a}] $d]
    set ::rc::unit::mirror 0

    # rows
    set ports [dict create]
    foreach {name layer} {vss metal1 cb metal2 en metal2 vdd metal1} {
        lassign [set ::rc::unit::$name] y1 y2
        set port [expr {$name eq "cb" ? "enb" : $name}]
        rc::pin $port $layer 0 $y1 $w $y2
        dict set ports $port [list 0 $y1 $w $y2]
    }
    foreach side {p n} {
        rc::pin $side metal4 {*}$top($side)
        dict set ports $side $top($side)
    }

    save rc_unit
    return $ports
}
