# ==============================================================================
# finedriver.tcl -- one fine-array slow driver with its keeper
# ==============================================================================
# Wiring follows one pattern: met1 runs horizontal in three channels (below
# the small devices, between the two device rows, below the resistors), met2
# runs vertical from each terminal to its net's track. Nets found in more than
# one channel are joined by met2 risers placed where no other met2 runs.

namespace eval rc {
    variable fd
    variable fd_reach
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# half width and half height of a generated device (um), from a scratch cell
proc rc::fd_half {type args} {
    load rc_scratch
    set b [dict get [rc::dev scratch $type 0 0 {*}$args] bbox]
    return [list [expr {[lindex $b 2]}] [expr {[lindex $b 3]}]]
}

# empty a cell before redrawing it
proc rc::fd_clear {cell} {
    load $cell
    box values -2000000 -2000000 2000000 2000000
    select area
    delete
    select clear
}

# via1 with the metal enclosures the deck wants on two adjacent sides; SIDE
# picks the side the met2 grows to, DIR the way the met1 grows
proc rc::fd_via1 {x y {side -1} {dir y}} {
    rc::rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    if {$dir eq "y"} {
        rc::rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    } else {
        rc::rect metal1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    }
    rc::rect metal2 [expr {$x + ($side < 0 ? -0.16 : -0.13)}] [expr {$y-0.16}] \
                    [expr {$x + ($side < 0 ? 0.13 : 0.16)}] [expr {$y+0.16}]
}

# via2 with met2 and met3 around it on every side
proc rc::fd_via2 {x y} {
    rc::rect metal2 [expr {$x-0.185}] [expr {$y-0.185}] [expr {$x+0.185}] [expr {$y+0.185}]
    rc::rect metal3 [expr {$x-0.185}] [expr {$y-0.185}] [expr {$x+0.185}] [expr {$y+0.185}]
    rc::rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc rc::fd_track_y {chan net} {
    variable fd
    return [dict get $fd tracks $chan $net]
}

# met2 from a terminal via at (x, y) to the track of NET in channel CHAN
proc rc::fd_stub {chan net x y {side -1} {via y}} {
    variable fd
    variable fd_reach
    set ty [rc::fd_track_y $chan $net]
    if {$via ne "none"} { rc::fd_via1 $x $y $side $via }
    rc::fd_via1 $x $ty $side x
    rc::rect metal2 [expr {$x-0.13}] $y [expr {$x+0.13}] $ty
    dict lappend fd m2 [list [expr {$x-0.16}] [expr {min($y,$ty)-0.16}] \
                             [expr {$x+0.16}] [expr {max($y,$ty)+0.16}]]
    dict lappend fd_reach "$chan $net" $x
}

# a met2 column joining the tracks of NET in every channel of CHANS
proc rc::fd_riser {net chans {xmin 0.8} {xmax 44.8}} {
    variable fd
    variable fd_reach
    set ys {}
    foreach chan $chans { lappend ys [rc::fd_track_y $chan $net] }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.13}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.13}]
    for {set x $xmin} {$x <= $xmax} {set x [expr {$x + 0.05}]} {
        set free 1
        foreach r [dict get $fd m2] {
            lassign $r a b c d
            if {$b < $y2 + 0.3 && $d > $y1 - 0.3 && $a < $x + 0.5 && $c > $x - 0.5} {
                set free 0
                break
            }
        }
        if {$free} { break }
    }
    if {!$free} { error "no room for a $net riser" }
    rc::rect metal2 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2
    dict lappend fd m2 [list [expr {$x-0.16}] [expr {$y1-0.03}] [expr {$x+0.16}] [expr {$y2+0.03}]]
    foreach chan $chans {
        rc::fd_via1 $x [rc::fd_track_y $chan $net] -1 x
        dict lappend fd_reach "$chan $net" $x
    }
}

# gate via on the upper pad, with met1 widened for the via enclosure
proc rc::fd_gate {d chan net} {
    set pads [lsort -real -decreasing -index 3 [dict get $d gate]]
    set top [lindex $pads 0]
    set y [lindex $top 3]
    foreach p $pads {
        set cx [rc::cx $p]
        set cy [rc::cy $p]
        rc::rect metal1 [expr {min([lindex $p 0]-0.03, $cx-0.2)}] [expr {$cy-0.115}] \
                        [expr {max([lindex $p 2]+0.03, $cx+0.2)}] [expr {$cy+0.115}]
        if {[lindex $p 3] == $y} { rc::fd_stub $chan $net $cx $cy -1 x }
    }
}

# source/drain strip I (0 = leftmost) down to a track
proc rc::fd_sd {d i chan net} {
    set s [lindex [dict get $d sd] $i]
    rc::fd_stub $chan $net [rc::cx $s] [rc::cy $s] [expr {$i == 0 ? -1 : 1}]
}

# guard ring tie on the left side of the ring, down to a track
proc rc::fd_tie {d chan net} {
    set side {}
    foreach t [dict get $d tap] {
        lassign $t a b c e
        if {$e - $b > $c - $a && ($side eq "" || $a < [lindex $side 0])} { set side $t }
    }
    set x [rc::cx $side]
    set y [rc::cy $side]
    rc::rect viali [lindex $side 0] [expr {$y-0.3}] [lindex $side 2] [expr {$y+0.3}]
    rc::rect metal1 [expr {$x-0.145}] [expr {$y-0.36}] [expr {$x+0.145}] [expr {$y+0.36}]
    rc::fd_stub $chan $net $x $y
}

# diode connection: lower gate pad to the right-hand strip in met1
proc rc::fd_diode {d} {
    set pad [lindex [lsort -real -index 1 [dict get $d gate]] 0]
    set s [lindex [dict get $d sd] end]
    set px [rc::cx $pad]
    rc::rect metal1 $px [expr {[lindex $pad 1]-0.03}] [expr {[lindex $s 2]+0.03}] [expr {[lindex $pad 3]+0.03}]
    rc::rect metal1 [expr {[lindex $s 0]-0.03}] [expr {[lindex $pad 1]-0.03}] \
                    [expr {[lindex $s 2]+0.03}] [expr {[lindex $s 1]+0.2}]
}

# resistor head I (0 = leftmost) contacted and taken down to a track
proc rc::fd_head {d i chan net} {
    set h [lindex [lsort -real -index 0 [dict get $d term]] $i]
    lassign $h a b c e
    rc::rect viali $a $b $c $e
    rc::rect metal1 [expr {$a-0.06}] [expr {$b-0.03}] [expr {$c+0.06}] [expr {$e+0.03}]
    rc::fd_stub $chan $net [rc::cx $h] [rc::cy $h] [expr {$i == 0 ? -1 : 1}]
}

# ------------------------------------------------------------------------------
# Driver cell
# ------------------------------------------------------------------------------

proc rc::draw_finedriver {} {
    variable fd
    variable fd_reach

    # sizes
    # Segments are drawn slightly under length/N because the extractor adds
    # the heads and bends. These give 131.9, 2499.1 and 328.0 um extracted.
    set width  49.5
    set pitch  0.6
    lassign [rc::fd_half res_xhigh_po_0p35 l 65.29  nx 2  snake 1] rxu_w  rxu_h
    lassign [rc::fd_half res_xhigh_po_0p35 l 124.77 nx 20 snake 1] rxf_w  rxf_h
    lassign [rc::fd_half res_xhigh_po_0p35 l 81.6   nx 4  snake 1] rxd_w  rxd_h
    lassign [rc::fd_half pfet_01v8 w 10 l 0.5 nf 1]                rowa_w rowa_h
    lassign [rc::fd_half pfet_01v8 w 0.84 l 0.15 nf 1]             rowb_w rowb_h
    lassign [rc::fd_half cap_mim_m3_1 w 20 l 20]                   ku_w   ku_h
    lassign [rc::fd_half cap_mim_m3_1 w 12.5 l 12.5]               kd_w   kd_h

    rc::fd_clear rc_fdrv

    # channel tracks, bottom to top
    set fd [dict create m2 {}]
    set fd_reach [dict create]
    set y 5.2
    foreach net {fb u w g gb} {
        dict set fd tracks bot $net $y
        set y [expr {$y + $pitch}]
    }
    dict set fd tracks bot vss 1.7
    dict set fd tracks bot vdd 4.3
    set rowb_y [expr {$y + 0.5 + $rowb_h}]
    set y [expr {$rowb_y + $rowb_h + 0.55}]
    foreach net {f fb fast fastb g vdd vss u w} {
        dict set fd tracks ab $net $y
        set y [expr {$y + $pitch}]
    }
    set rowa_y [expr {$y + 0.55 + $rowa_h}]
    set y [expr {$rowa_y + $rowa_h + 0.6}]
    foreach net {x y g u w} {
        dict set fd tracks r $net $y
        set y [expr {$y + $pitch}]
    }
    set rail_r [expr {$y + 0.4}]
    dict set fd tracks r vss [expr {$rail_r + 0.5}]
    set res_y [expr {$rail_r + 0.9}]

    # resistors, bottoms aligned, heads down
    set x 0.5
    set res {}
    foreach {name l nx hw hh} [list xru  65.29  2  $rxu_w $rxu_h \
                                    xrfu 124.77 20 $rxf_w $rxf_h \
                                    xrfd 124.77 20 $rxf_w $rxf_h \
                                    xrd  81.6   4  $rxd_w $rxd_h] {
        dict set res $name [rc::dev $name res_xhigh_po_0p35 [expr {$x + $hw}] [expr {$res_y + $hh}] \
                                l $l nx $nx snake 1]
        set x [expr {$x + 2*$hw + 0.6}]
    }
    set top_y [expr {$res_y + 2*$rxf_h}]

    # resistor guards to the vss rail under them
    foreach name [dict keys $res] {
        set low [lindex [lsort -real -index 1 [dict get $res $name tap]] 0]
        rc::rect viali {*}$low
    }
    rc::rect metal1 0.3 $rail_r 45.2 [expr {$res_y + 0.41}]

    # heads
    rc::fd_head [dict get $res xru]  0 r x
    rc::fd_head [dict get $res xru]  1 r g
    rc::fd_head [dict get $res xrfu] 0 r u
    rc::fd_head [dict get $res xrfu] 1 r g
    rc::fd_head [dict get $res xrfd] 0 r g
    rc::fd_head [dict get $res xrfd] 1 r w
    rc::fd_head [dict get $res xrd]  0 r g
    rc::fd_head [dict get $res xrd]  1 r y

    # kick capacitors over the long resistors
    set mim_y [expr {$res_y + 4.5}]
    set ku [rc::dev xcku cap_mim_m3_1 13.0 [expr {$mim_y + $ku_h}] w 20 l 20]
    set kd [rc::dev xckd cap_mim_m3_1 32.3 [expr {$mim_y + $kd_h}] w 12.5 l 12.5]
    foreach {cap xtop xbot net} [list $ku 9.5 15.5 u $kd 28.8 34.8 w] {
        set t [lindex [dict get $cap top] 0]
        set vy [expr {$mim_y - 1.9}]
        rc::rect metal4 [expr {$xtop-0.5}] [expr {$vy-0.4}] [expr {$xtop+0.5}] [expr {[lindex $t 1]+1.0}]
        rc::rect via3 [expr {$xtop-0.16}] [expr {$vy-0.16}] [expr {$xtop+0.16}] [expr {$vy+0.16}]
        rc::rect metal3 [expr {$xtop-0.3}] [expr {$vy-1.2}] [expr {$xtop+0.3}] [expr {$vy+0.3}]
        set wy [expr {$vy - 0.85}]
        rc::fd_via2 $xtop $wy
        rc::fd_stub r $net $xtop $wy -1 none
        rc::rect metal3 [expr {$xbot-0.3}] [expr {$wy-0.35}] [expr {$xbot+0.3}] [expr {$mim_y+0.5}]
        rc::fd_via2 $xbot $wy
        rc::fd_stub r g $xbot $wy -1 none
    }

    # diodes and hold capacitor
    set xdu [rc::dev xdu pfet_01v8 6.0  $rowa_y w 10 l 0.5 nf 1]
    set xcg [rc::dev xcg pfet_01v8 22.0 $rowa_y w 10 l 10 nf 2]
    set xdd [rc::dev xdd nfet_01v8 38.5 $rowa_y w 10 l 0.5 nf 1]
    rc::fd_diode $xdu
    rc::fd_gate  $xdu r x
    rc::fd_sd    $xdu 0 ab u
    rc::fd_tie   $xdu ab vdd
    rc::fd_diode $xdd
    rc::fd_gate  $xdd r y
    rc::fd_sd    $xdd 0 ab w
    rc::fd_tie   $xdd ab vss
    rc::fd_gate  $xcg r g
    foreach i {0 1 2} { rc::fd_sd $xcg $i ab vdd }
    rc::fd_tie   $xcg ab vdd

    # small devices: name type x width gate left right guard
    foreach {name type x w gnet lnet rnet gr} {
        xna  nfet_01v8  5.0 0.42 f     vss fb vss
        xpa  pfet_01v8  9.0 0.84 f     vdd fb vdd
        xpu  pfet_01v8 13.0 0.84 fb    vdd u  vdd
        xnd  nfet_01v8 17.0 0.42 fb    vss w  vss
        xbpu pfet_01v8 21.0 0.84 fastb u   g  vdd
        xbpd nfet_01v8 25.0 0.42 fast  w   g  vss
        xkn  nfet_01v8 29.0 0.84 g     vss gb vss
    } {
        set d [rc::dev $name $type $x $rowb_y w $w l 0.15 nf 1]
        rc::fd_gate $d ab $gnet
        rc::fd_sd   $d 0 bot $lnet
        rc::fd_sd   $d 1 bot $rnet
        rc::fd_tie  $d bot $gr
    }
    set xkp [rc::dev xkp pfet_01v8 34.5 $rowb_y w 0.42 l 4 nf 1]
    rc::fd_gate $xkp ab g
    rc::fd_sd   $xkp 0 bot vdd
    rc::fd_sd   $xkp 1 bot gb
    rc::fd_tie  $xkp bot vdd

    # risers between channels
    foreach {net chans} {fb {bot ab} u {bot ab r} w {bot ab r} g {bot ab r} vdd {bot ab}} {
        rc::fd_riser $net $chans
    }
    rc::fd_riser vss {bot ab r}

    # port pads in the feed-through lane
    set ports [dict create]
    foreach {chan net} {ab f bot g bot gb} {
        set ty [rc::fd_track_y $chan $net]
        rc::fd_via1 45.65 $ty -1 x
        dict lappend fd_reach "$chan $net" 45.78
        rc::pin $net metal2 45.5 [expr {$ty-0.2}] 49.0 [expr {$ty+0.2}]
        dict set ports $net [list 45.5 [expr {$ty-0.2}] 49.0 [expr {$ty+0.2}]]
    }

    # tracks across the reach of their stubs; rails and fast lines span the cell
    dict for {key xs} $fd_reach {
        lassign $key chan net
        if {[lsearch {fast fastb} $net] >= 0} { continue }
        if {$chan ne "ab" && $net eq "vss"} { continue }
        if {$chan eq "bot" && $net eq "vdd"} { continue }
        set ty [rc::fd_track_y $chan $net]
        rc::rect metal1 [expr {[tcl::mathfunc::min {*}$xs]-0.2}] [expr {$ty-0.16}] \
                        [expr {[tcl::mathfunc::max {*}$xs]+0.2}] [expr {$ty+0.16}]
    }
    foreach net {fast fastb} {
        set ty [rc::fd_track_y ab $net]
        set r [list 0 [expr {$ty-0.15}] $width [expr {$ty+0.15}]]
        rc::pin $net metal1 {*}$r
        dict set ports $net $r
    }
    foreach {net y1 y2} {vss 0 2.0 vdd 2.6 4.6} {
        rc::pin $net metal1 0 $y1 $width $y2
        dict set ports $net [list 0 $y1 $width $y2]
    }

    save rc_fdrv
    return [dict create ports $ports size [list $width $top_y] \
                        tracks [dict get $fd tracks]]
}
