# ==============================================================================
# fineblock.tcl -- twelve fine drivers and the shared bypass inverter
# ==============================================================================
# Drivers 2c and 2c+1 share column c, the even one in the lower row. Their
# f, g and gb run on met3 in the lane at the right of each driver, which
# holds four lines; supplies and the bypass pair are joined in a strip on the
# left of the rows.

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# met3 line in a lane, with via2 onto a driver's pad at each end given
proc rc::fb_line {x y1 y2 vias} {
    foreach vy $vias { rc::fd_via2 $x $vy }
    rc::rect metal3 [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2
}

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

proc rc::draw_fineblock {} {
    set drv [rc::draw_finedriver]
    set pad [dict get $drv ports]
    lassign [dict get $drv size] cw ch

    set strip  7.0
    set gap    1.0
    set rows   [list 0 [expr {$ch + $gap}]]
    set top    [expr {2*$ch + $gap}]
    set width  [expr {$strip + 6*$cw}]
    set lane   {46.1 46.9 47.7 48.5}

    # left strip columns: fast, fastb, vss, vdd
    set xf  3.2
    set xfb 4.0
    set xss 5.0
    set xdd 6.2

    rc::fd_clear rc_fine
    set ports [dict create]

    # drivers
    for {set c 0} {$c < 6} {incr c} {
        set x0 [expr {$strip + $c*$cw}]
        foreach r {0 1} {
            set i [expr {2*$c + $r}]
            getcell rc_fdrv child 0 0 parent [format %.3fum $x0] [format %.3fum [lindex $rows $r]]
            identify xdrv$i
        }
        set y0 [lindex $rows 0]
        set y1 [lindex $rows 1]
        lassign [lmap k {f g gb} {rc::cy [dict get $pad $k]}] fy gy gby
        lassign [lmap t $lane {expr {$x0 + $t}}] t0 t1 t2 t3
        set lo [expr {2*$c}]
        set hi [expr {2*$c + 1}]

        # upper driver: f down from the top, g and gb down to the bottom
        rc::fb_line $t0 [expr {$y1+$fy-0.2}] $top [list [expr {$y1+$fy}]]
        rc::fb_line $t1 0 [expr {$y1+$gy+0.2}] [list [expr {$y1+$gy}]]
        rc::fb_line $t2 0 [expr {$y1+$gby+0.2}] [list [expr {$y1+$gby}]]

        # lower driver: f on the outer line, g and gb below its pads
        rc::fb_line $t3 [expr {$y0+$fy-0.2}] $top [list [expr {$y0+$fy}]]
        rc::fb_line $t0 0 [expr {$y0+$gy+0.2}] [list [expr {$y0+$gy}]]
        rc::fb_line $t3 0 [expr {$y0+$gby+0.2}] [list [expr {$y0+$gby}]]

        foreach {name x y1p y2p} [list f$hi $t0 [expr {$top-0.5}] $top f$lo $t3 [expr {$top-0.5}] $top \
                                       g$lo $t0 0 0.5 g$hi $t1 0 0.5 gb$hi $t2 0 0.5 gb$lo $t3 0 0.5] {
            set rect [list [expr {$x-0.2}] $y1p [expr {$x+0.2}] $y2p]
            rc::pin $name metal3 {*}$rect
            dict set ports $name $rect
        }
    }

    # rails and bypass lines carried into the left strip
    foreach y0 $rows {
        foreach {net x} [list vss $xss vdd $xdd fast $xf fastb $xfb] {
            lassign [dict get $pad $net] a b c d
            rc::rect metal1 [expr {$x-0.3}] [expr {$y0+$b}] $strip [expr {$y0+$d}]
            if {$net eq "vss" || $net eq "vdd"} {
                foreach dy {0.4 1.0 1.6} { rc::fd_via1 $x [expr {$y0+$b+$dy}] -1 x }
            } else {
                rc::fd_via1 $x [expr {$y0+($b+$d)/2.0}] -1 x
            }
        }
    }
    set y1 [lindex $rows 1]
    rc::rect metal2 [expr {$xss-0.4}] 0 [expr {$xss+0.4}] [expr {$y1+2.0}]
    rc::rect metal2 [expr {$xdd-0.4}] 0 [expr {$xdd+0.4}] [expr {$y1+4.6}]
    set fb1 [rc::cy [dict get $pad fastb]]
    rc::rect metal2 [expr {$xfb-0.2}] [expr {$fb1-0.3}] [expr {$xfb+0.2}] [expr {$y1+$fb1+0.3}]
    set f0 [rc::cy [dict get $pad fast]]
    rc::rect metal2 [expr {$xf-0.2}] [expr {$f0-0.3}] [expr {$xf+0.2}] $top
    set rect [list [expr {$xf-0.2}] [expr {$top-0.5}] [expr {$xf+0.2}] $top]
    rc::pin fast metal2 {*}$rect
    dict set ports fast $rect

    # bypass inverter: name type centre-y width rail
    foreach {name type cy w rail xr} [list xfna nfet_01v8 22.0 0.42 vss $xss xfpa pfet_01v8 27.0 0.84 vdd $xdd] {
        set d [rc::dev $name $type 1.3 $cy w $w l 0.15 nf 1]
        set bb [dict get $d bbox]
        set low [expr {[lindex $bb 1] - 0.4}]

        # gate to fast
        set p [lindex [lsort -real -decreasing -index 3 [dict get $d gate]] 0]
        set py [rc::cy $p]
        rc::rect metal1 [expr {[rc::cx $p]-0.2}] [expr {$py-0.115}] [expr {$xf+0.16}] [expr {$py+0.115}]
        rc::fd_via1 $xf $py -1 x
        foreach p [dict get $d gate] {
            set py [rc::cy $p]
            rc::rect metal1 [expr {[rc::cx $p]-0.2}] [expr {$py-0.115}] [expr {[rc::cx $p]+0.2}] [expr {$py+0.115}]
        }

        # drain to fastb
        set s [lindex [dict get $d sd] 1]
        set sy [rc::cy $s]
        rc::rect metal1 [lindex $s 0] [expr {$sy-0.13}] [expr {$xfb+0.16}] [expr {$sy+0.13}]
        rc::fd_via1 $xfb $sy -1 x

        # source and guard to the rail
        set s [lindex [dict get $d sd] 0]
        set sx [rc::cx $s]
        rc::fd_via1 $sx [rc::cy $s] -1 y
        rc::rect metal2 [expr {$sx-0.13}] $low [expr {$sx+0.13}] [rc::cy $s]
        rc::fd_via1 $sx $low -1 x
        set side {}
        foreach t [dict get $d tap] {
            lassign $t a b c e
            if {$e - $b > $c - $a && ($side eq "" || $a < [lindex $side 0])} { set side $t }
        }
        set tx [rc::cx $side]
        set ty [rc::cy $side]
        rc::rect viali [lindex $side 0] [expr {$ty-0.3}] [lindex $side 2] [expr {$ty+0.3}]
        rc::rect metal1 [expr {$tx-0.145}] [expr {$ty-0.36}] [expr {$tx+0.145}] [expr {$ty+0.36}]
        rc::fd_via1 $tx $ty -1 y
        rc::rect metal2 [expr {$tx-0.13}] $low [expr {$tx+0.13}] $ty
        rc::fd_via1 $tx $low -1 x
        rc::rect metal1 [expr {$tx-0.2}] [expr {$low-0.16}] [expr {$xr+0.3}] [expr {$low+0.16}]
        rc::fd_via1 $xr $low -1 x
    }

    # supply ports on the lower row's rails
    foreach net {vss vdd} {
        lassign [dict get $pad $net] a b c d
        set rect [list [expr {($net eq "vss" ? $xss : $xdd) - 0.3}] $b $width $d]
        rc::pin $net metal1 {*}$rect
        dict set ports $net $rect
    }

    save rc_fine
    dict map {name rect} $ports { lmap v $rect { format %.3f $v } }
}
