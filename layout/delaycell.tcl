# ==============================================================================
# delaycell.tcl -- one differential ring stage (rc_stage)
# ==============================================================================

# ------------------------------------------------------------------------------
# Wiring helpers
# ------------------------------------------------------------------------------

# square pad of a metal layer centred on (x, y)
proc rc::pad {layer x y half} {
    rc::rect $layer [expr {$x - $half}] [expr {$y - $half}] \
                    [expr {$x + $half}] [expr {$y + $half}]
}

# single vias with their metal pads
proc rc::v1 {x y} {
    rc::pad metal1 $x $y 0.16
    rc::pad metal2 $x $y 0.16
    rc::pad via1 $x $y 0.13
}
proc rc::v2 {x y} {
    rc::pad metal2 $x $y 0.23
    rc::pad metal3 $x $y 0.23
    rc::pad via2 $x $y 0.14
}
proc rc::v3 {x y} {
    rc::pad metal3 $x $y 0.25
    rc::pad metal4 $x $y 0.25
    rc::pad via3 $x $y 0.16
}

# mcon row over a local-interconnect rectangle, met1 over it
proc rc::mcon {r} {
    lassign $r x1 y1 x2 y2
    rc::rect locali $x1 $y1 $x2 $y2
    rc::rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] \
                    [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rc::rect viali $x1 $y1 $x2 $y2
    return [list [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] \
                 [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]]
}

# guard ring side (top, bottom, left, right) of a generated device
proc rc::guard {d side} {
    set best {}
    foreach r [dict get $d tap] {
        lassign $r x1 y1 x2 y2
        set flat [expr {($x2 - $x1) > ($y2 - $y1)}]
        switch $side {
            top    { set ok $flat;   set key $y1 }
            bottom { set ok $flat;   set key [expr {-$y1}] }
            left   { set ok [expr {!$flat}]; set key [expr {-$x1}] }
            right  { set ok [expr {!$flat}]; set key $x1 }
        }
        if {$ok && ($best eq "" || $key > $bestkey)} { set best $r; set bestkey $key }
    }
    return $best
}

# tie one guard side to its rail net with mcon and met1
proc rc::tie {d side} {
    return [rc::mcon [rc::guard $d $side]]
}

# narrow met1 straps from a tie row to a rail at y, so the tie stays narrow metal
proc rc::straps {t y n} {
    lassign $t x1 y1 x2 y2
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$x1 + ($x2 - $x1) * ($i + 0.5) / $n}]
        rc::rect metal1 [expr {$x - 0.2}] [expr {min($y, $y1)}] [expr {$x + 0.2}] [expr {max($y, $y2)}]
    }
}

# Source strips (even) and drain strips (odd) to met2 plates through via1,
# the source plate over ys1..ys2 and the drain plate over yd1..yd2.
proc rc::plates {d ys1 ys2 yd1 yd2} {
    set strips [dict get $d sd]
    set out {}
    foreach parity {0 1} ya [list $ys1 $yd1] yb [list $ys2 $yd2] {
        set xs {}
        set i 0
        foreach s $strips {
            if {$i % 2 == $parity} {
                set x [rc::cx $s]
                rc::rect via1 [expr {$x - 0.13}] $ya [expr {$x + 0.13}] $yb
                rc::rect metal1 [expr {$x - 0.13}] [expr {$ya - 0.06}] \
                                [expr {$x + 0.13}] [expr {$yb + 0.06}]
                lappend xs $x
            }
            incr i
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
        rc::rect metal2 $x1 [expr {$ya - 0.06}] $x2 [expr {$yb + 0.06}]
        lappend out [list $x1 [expr {$ya - 0.06}] $x2 [expr {$yb + 0.06}]]
    }
    return $out
}

# met1 bars over the gate pads above and below the device centre
proc rc::gatebars {d} {
    set cy [rc::cy [dict get $d bbox]]
    set bars {}
    foreach upper {1 0} {
        set xs {}; set ys {}
        foreach p [dict get $d gate] {
            if {([rc::cy $p] > $cy) == $upper} {
                lassign $p x1 y1 x2 y2
                lappend xs $x1 $x2; lappend ys $y1 $y2
            }
        }
        set r [list [expr {[tcl::mathfunc::min {*}$xs] - 0.06}] \
                    [expr {[tcl::mathfunc::min {*}$ys] - 0.03}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.06}] \
                    [expr {[tcl::mathfunc::max {*}$ys] + 0.03}]]
        rc::rect metal1 {*}$r
        lappend bars $r
    }
    return $bars
}

# Join the top and bottom gate bars by a met1 link over one guard side,
# and return the link's centre x.
proc rc::gatelink {d bars side} {
    lassign $bars top bottom
    set g [rc::guard $d $side]
    set x [rc::cx $g]
    rc::rect metal1 [expr {$x - 0.115}] [lindex $bottom 1] [expr {$x + 0.115}] [lindex $top 3]
    foreach b $bars {
        lassign $b x1 y1 x2 y2
        rc::rect metal1 [expr {min($x1, $x - 0.115)}] $y1 [expr {max($x2, $x + 0.115)}] $y2
    }
    return $x
}

# ------------------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------------------

proc rc::draw_delaycell {} {
    variable stagepins
    if {[info exists stagepins]} { return $stagepins }
    load rc_stage
    select top cell
    snap internal

    # floor plan
    set width  90.2
    set xc     61.0
    set r1     13.65
    set r2     28.05
    set r3     35.4
    set r4     42.995
    set vddlo  46.1
    set height 50.1

    # supply rails and bias buses
    foreach {y1 y2} [list 0 4.0 $vddlo $height] {
        rc::rect metal1 0 $y1 $width $y2
        rc::rect metal2 0 $y1 $width $y2
        rc::rect via1 0.3 [expr {$y1 + 1.5}] [expr {$width - 0.3}] [expr {$y1 + 2.5}]
    }
    set bus(vbf) {23.2 23.8}
    set bus(vbn) {24.3 24.9}
    set bus(vbp) {39.3 39.9}
    foreach n {vbf vbn vbp} {
        rc::rect metal2 0 {*}[lindex $bus($n) 0] $width [lindex $bus($n) 1]
    }

    # --------------------------------------------------------------------------
    # Tails
    # --------------------------------------------------------------------------
    set m7c [rc::dev xm7c nfet_01v8 7.7     [expr {$r1 + 4.0}] w 3.75 l 1.5 nf 7]
    set m7  [rc::dev xm7  nfet_01v8 39.83   $r1 w 16 l 4 nf 11]
    set m8  [rc::dev xm8  nfet_01v8 74.275  $r1 w 16 l 4 nf 4]
    set m8c [rc::dev xm8c nfet_01v8 86.915  [expr {$r1 + 4.0}] w 3.75 l 1.5 nf 2]

    foreach m [list $m7 $m8] {
        lassign [rc::plates $m [expr {$r1 - 7.7}] [expr {$r1 - 0.5}] \
                               [expr {$r1 + 0.5}] [expr {$r1 + 7.7}]] src drn
        rc::rect metal2 [lindex $src 0] 2.0 [lindex $src 2] [lindex $src 3]
        rc::straps [rc::tie $m bottom] 2.0 4
        set top [lindex [rc::gatebars $m] 0]
        foreach p [dict get $m gate] {
            if {[rc::cy $p] < $r1} { continue }
            set x [rc::cx $p]
            rc::v1 $x [rc::cy $top]
            rc::rect metal2 [expr {$x - 0.16}] [rc::cy $top] [expr {$x + 0.16}] [lindex $bus(vbf) 1]
        }
        set drain($m) $drn
    }
    set yc [expr {$r1 + 4.0}]
    foreach m [list $m7c $m8c] big [list $m7 $m8] {
        lassign [rc::plates $m [expr {$yc - 1.6}] [expr {$yc - 0.3}] \
                               [expr {$yc + 0.3}] [expr {$yc + 1.6}]] src drn
        rc::rect metal2 [lindex $src 0] 2.0 [lindex $src 2] [lindex $src 3]
        rc::straps [rc::tie $m bottom] 2.0 2
        set top [lindex [rc::gatebars $m] 0]
        set x [rc::cx [dict get $m bbox]]
        rc::rect metal1 [expr {$x - 0.2}] [lindex $top 1] [expr {$x + 0.2}] 24.6
        rc::v1 $x 24.6

        # drain joined to the long device's drain plate
        set bd $drain($big)
        rc::rect metal2 [expr {min([lindex $drn 0], [lindex $bd 0])}] [lindex $drn 1] \
                        [expr {max([lindex $drn 2], [lindex $bd 2])}] [lindex $drn 3]
    }

    # --------------------------------------------------------------------------
    # Cascodes
    # --------------------------------------------------------------------------
    set m9  [rc::dev xm9  nfet_01v8 [expr {$xc - 2.575}] $r2 w 3 l 0.15 nf 18]
    set m10 [rc::dev xm10 nfet_01v8 [expr {$xc + 5.455}] $r2 w 3 l 0.15 nf 6]
    foreach m [list $m9 $m10] {
        lassign [rc::plates $m [expr {$r2 - 1.3}] [expr {$r2 - 0.3}] \
                               [expr {$r2 + 0.3}] [expr {$r2 + 1.3}]] src drn
        set casc($m) [list $src $drn]
        set t [rc::tie $m bottom]
        rc::rect metal1 [lindex $t 0] 25.2 [lindex $t 2] [lindex $t 3]
    }
    lassign [rc::gatebars $m9] top9 bot9
    lassign [rc::gatebars $m10] top10 bot10
    rc::rect metal1 [lindex $top9 0] [lindex $top9 1] [lindex $top10 2] [lindex $top9 3]
    rc::rect metal1 [lindex $bot9 0] [lindex $bot9 1] [lindex $bot10 2] [lindex $bot9 3]
    set bars [list [list [lindex $top9 0] [lindex $top9 1] [lindex $top10 2] [lindex $top9 3]] \
                   [list [lindex $bot9 0] [lindex $bot9 1] [lindex $bot10 2] [lindex $bot9 3]]]
    set xl [rc::gatelink $m9 $bars left]

    # tail and shunt-tail control nodes up from the long devices
    rc::v2 [expr {$xc - 3.0}] [expr {$r1 + 4.0}]
    rc::rect metal3 [expr {$xc - 3.15}] [expr {$r1 + 4.0}] [expr {$xc - 2.85}] [expr {$r2 - 0.8}]
    rc::v2 [expr {$xc - 3.0}] [expr {$r2 - 0.8}]
    set s10 [lindex $casc($m10) 0]
    rc::rect metal2 [lindex $s10 0] [lindex $s10 1] 70.5 [lindex $s10 3]
    rc::v2 70.2 [expr {$r1 + 4.0}]
    rc::rect metal3 70.05 [expr {$r1 + 4.0}] 70.35 [expr {$r2 - 0.8}]
    rc::v2 70.2 [expr {$r2 - 0.8}]

    # local vss lines under the cascodes and the pair, dropped to the rail
    rc::rect metal1 [expr {$xc - 7.7}] 25.2 [expr {$xc + 7.7}] 25.5
    rc::rect metal1 [expr {$xc - 7.7}] 31.0 [expr {$xc + 7.2}] 31.35
    set xv [expr {$xc - 7.5}]
    foreach y {25.35 31.175} { rc::v1 $xv $y; rc::v2 $xv $y }
    rc::v2 $xv 2.0
    rc::rect metal3 [expr {$xv - 0.2}] 2.0 [expr {$xv + 0.2}] 31.175

    # --------------------------------------------------------------------------
    # Input and cross-coupled pairs
    # --------------------------------------------------------------------------
    set m3 [rc::dev xm3 nfet_01v8_lvt [expr {$xc - 5.805}] $r3 w 3 l 0.15 nf 2]
    set m1 [rc::dev xm1 nfet_01v8_lvt [expr {$xc - 2.095}] $r3 w 4.5 l 0.15 nf 4]
    set m2 [rc::dev xm2 nfet_01v8_lvt [expr {$xc + 2.095}] $r3 w 4.5 l 0.15 nf 4]
    set m4 [rc::dev xm4 nfet_01v8_lvt [expr {$xc + 5.805}] $r3 w 3 l 0.15 nf 2]
    foreach m [list $m3 $m1 $m2 $m4] {
        set pl($m) [rc::plates $m [expr {$r3 - 1.3}] [expr {$r3 - 0.35}] \
                                  [expr {$r3 + 0.35}] [expr {$r3 + 1.3}]]
        set t [rc::tie $m bottom]
        rc::rect metal1 [lindex $t 0] 31.0 [lindex $t 2] [lindex $t 3]
    }

    # drains joined per side, sources of the input pair joined at the centre
    foreach a [list $m3 $m2] b [list $m1 $m4] {
        set da [lindex $pl($a) 1]; set db [lindex $pl($b) 1]
        rc::rect metal2 [lindex $da 0] [lindex $da 1] [lindex $db 2] [lindex $db 3]
    }
    set sa [lindex $pl($m1) 0]; set sb [lindex $pl($m2) 0]
    rc::rect metal2 [lindex $sa 0] [lindex $sa 1] [lindex $sb 2] [lindex $sb 3]

    # tail down to the cascode drain
    rc::v2 $xc [expr {$r3 - 0.8}]
    rc::rect metal3 [expr {$xc - 0.15}] [expr {$r2 + 0.8}] [expr {$xc + 0.15}] [expr {$r3 - 0.8}]
    rc::v2 $xc [expr {$r2 + 0.8}]

    # shunt tail: sources of the cross pair joined in met4, down to xm10
    set x3 [expr {$xc - 5.805}]; set x4 [expr {$xc + 5.805}]
    foreach x [list $x3 $x4] { rc::v2 $x [expr {$r3 - 0.8}]; rc::v3 $x [expr {$r3 - 0.8}] }
    rc::rect metal4 $x3 [expr {$r3 - 1.05}] $x4 [expr {$r3 - 0.55}]
    rc::rect metal3 [expr {$x4 - 0.15}] [expr {$r2 + 0.8}] [expr {$x4 + 0.15}] [expr {$r3 - 0.8}]
    rc::v2 $x4 [expr {$r2 + 0.8}]

    # gates: inputs on the inner guard sides, cross gates on the outer ones
    set xin [rc::gatelink $m1 [rc::gatebars $m1] right]
    set xip [rc::gatelink $m2 [rc::gatebars $m2] left]
    set xg3 [rc::gatelink $m3 [rc::gatebars $m3] left]
    set xg4 [rc::gatelink $m4 [rc::gatebars $m4] right]
    set yin [expr {$r3 + 1.5}]
    foreach x [list $xin $xip] {
        rc::v1 $x $yin; rc::v2 $x $yin
        rc::rect metal3 [expr {$x - 0.25}] $yin [expr {$x + 0.25}] $height
    }

    # output trunks, each crossing to the far cross-pair gate in met4
    set xon [expr {$xc - 3.0}]; set xop [expr {$xc + 3.0}]
    foreach x [list $xon $xop] {
        rc::v2 $x [expr {$r3 + 0.8}]
        rc::rect metal3 [expr {$x - 0.25}] [expr {$r3 + 0.4}] [expr {$x + 0.25}] $height
    }
    foreach from [list $xop $xon] to [list $xg3 $xg4] y [list [expr {$r3 + 0.4}] [expr {$r3 + 1.2}]] {
        rc::v3 $from $y
        rc::v1 $to $y; rc::v2 $to $y; rc::v3 $to $y
        rc::rect metal4 $from [expr {$y - 0.2}] $to [expr {$y + 0.2}]
    }

    # --------------------------------------------------------------------------
    # Loads
    # --------------------------------------------------------------------------
    set m5 [rc::dev xm5 pfet_01v8 [expr {$xc - 3.295}] $r4 w 2.8 l 0.15 nf 9]
    set m6 [rc::dev xm6 pfet_01v8 [expr {$xc + 3.295}] $r4 w 2.8 l 0.15 nf 9]
    rc::rect nwell [expr {$xc - 6.29}] [expr {$r4 - 2.495}] [expr {$xc + 6.29}] [expr {$r4 + 2.495}]
    foreach m [list $m5 $m6] side {left right} xo [list $xon $xop] {
        lassign [rc::plates $m [expr {$r4 + 0.3}] [expr {$r4 + 1.2}] \
                               [expr {$r4 - 1.2}] [expr {$r4 - 0.3}]] src drn
        rc::rect metal2 [lindex $src 0] [lindex $src 1] [lindex $src 2] $vddlo
        rc::v2 $xo [expr {$r4 - 0.75}]
        rc::straps [rc::tie $m top] $vddlo 2
        set bars [rc::gatebars $m]
        rc::gatelink $m $bars $side
        set x [rc::cx [dict get $m bbox]]
        set yb [rc::cy [lindex $bars 1]]
        rc::v1 $x $yb
        rc::rect metal2 [expr {$x - 0.16}] [lindex $bus(vbp) 0] [expr {$x + 0.16}] $yb
    }

    # --------------------------------------------------------------------------
    # Cascode gate generator
    # --------------------------------------------------------------------------
    # local vss and vbc lines in met2
    rc::rect metal2 0.6 25.3 47.0 25.9
    rc::rect metal2 8.85 30.6 52.73 31.0

    # vbc from the cascode gates
    rc::rect metal1 52.3 27.9 $xl 28.2
    rc::v1 52.5 28.05
    rc::rect metal2 52.27 28.05 52.73 31.0

    # Ten 12.86 um segments: the extraction adds the nine bends, and the total
    # then reads 131 um as in the schematic.
    set res [rc::dev xr1 res_xhigh_po_0p35 5.34 35.22 l 12.86 nx 10 snake 1]
    lassign [lsort -real -index 0 [dict get $res term]] hvdd hvbc
    rc::mcon $hvdd
    rc::mcon $hvbc
    set x [rc::cx $hvdd]; set y [rc::cy $hvdd]
    rc::v1 $x $y; rc::v2 $x $y
    rc::rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] 48.1
    rc::v2 $x 48.1
    set x [rc::cx $hvbc]; set y [rc::cy $hvbc]
    rc::v1 $x $y
    rc::rect metal2 [expr {$x - 0.23}] $y [expr {$x + 0.23}] 31.0
    set t [rc::tie $res bottom]
    rc::rect metal1 5.14 25.6 5.54 [lindex $t 3]
    rc::v1 5.34 25.6

    set cap [rc::dev xc1 cap_mim_m3_1 19.93 35.0 w 16 l 16]
    rc::rect metal3 13.0 0.5 18.0 27.0
    rc::rect via2 13.2 1.0 17.8 3.5
    rc::rect via2 13.2 25.4 17.8 25.8
    set top [lindex [dict get $cap top] 0]
    rc::rect metal4 18.5 [expr {[lindex $top 3] - 0.5}] 19.5 44.3
    rc::rect metal4 18.5 43.7 31.55 44.3
    rc::v3 31.3 44.0
    rc::rect metal3 31.1 30.8 31.5 44.0
    rc::v2 31.3 30.8

    set m12 [rc::dev xm12 nfet_01v8 41.0 28.2 w 0.42 l 8]
    lassign [dict get $m12 sd] dn sn
    lassign [rc::gatebars $m12] top12 bot12
    rc::rect metal1 [expr {[lindex $dn 0] - 0.03}] [expr {[lindex $dn 1] - 0.06}] \
                    [expr {[lindex $top12 0] + 0.1}] [lindex $top12 3]
    rc::v1 41.0 [rc::cy $top12]
    rc::rect metal2 40.77 [rc::cy $top12] 41.23 31.0
    rc::rect metal1 [expr {[lindex $sn 0] - 0.03}] 28.0 46.6 28.4
    rc::rect metal1 46.3 25.6 46.6 28.4
    rc::v1 46.45 25.6
    set t [rc::tie $m12 bottom]
    rc::rect metal1 40.8 25.6 41.2 [lindex $t 3]
    rc::v1 41.0 25.6

    set m11 [rc::dev xm11 pfet_01v8 40.0 42.5 w 0.42 l 0.5]
    lassign [dict get $m11 sd] dp sp
    lassign [rc::gatebars $m11] top11 bot11
    rc::v1 40.0 [rc::cy $bot11]
    rc::rect metal2 39.84 [lindex $bus(vbp) 0] 40.16 [rc::cy $bot11]
    rc::rect metal1 [lindex $sp 0] 42.32 41.75 42.68
    rc::rect metal1 41.45 42.32 41.75 $vddlo
    rc::rect metal1 38.14 42.32 [expr {[lindex $dp 2] + 0.03}] 42.68
    rc::v1 38.3 42.5; rc::v2 38.3 42.5
    rc::rect metal3 38.1 30.8 38.5 42.5
    rc::v2 38.3 30.8
    set t [rc::tie $m11 top]
    rc::rect metal1 39.8 [lindex $t 1] 40.2 $vddlo

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------
    set pins [dict create]
    dict set pins vss  [list 0 0 $width 4.0]
    dict set pins vdd  [list 0 $vddlo $width $height]
    foreach n {vbf vbn vbp} {
        dict set pins $n [list 0 [lindex $bus($n) 0] 1.0 [lindex $bus($n) 1]]
    }
    foreach n {inp inn outn outp} x [list $xin $xip $xon $xop] {
        dict set pins $n [list [expr {$x - 0.25}] [expr {$height - 0.6}] [expr {$x + 0.25}] $height]
    }
    rc::pin vss metal1 {*}[dict get $pins vss]
    rc::pin vdd metal1 {*}[dict get $pins vdd]
    foreach n {vbf vbn vbp} { rc::pin $n metal2 {*}[dict get $pins $n] }
    foreach n {inp inn outn outp} { rc::pin $n metal3 {*}[dict get $pins $n] }

    save rc_stage
    set stagepins $pins
    return $pins
}
