# capacitor array with its input, amplifier-side and output switches

# unit assignment: instance, core row (1..3 from the bottom), core column (1..7
# from the left), top plate net, bottom plate net; one line per unit
proc array_units {} {
    return {
        xcoutp0 3 1 sump cop
        xcoutn0 3 2 sumn con
        xcoutn1 3 3 sumn con
        xcinb   3 4 xb   ib
        xcoutp1 3 5 sump cop
        xcoutp2 3 6 sump cop
        xcoutn2 3 7 sumn con
        xcoutp3 2 1 sump cop
        xcoutn3 2 2 sumn con
        xcoutn4 2 3 sumn con
        xdummy  2 4 vss  vss
        xcoutp4 2 5 sump cop
        xcoutp5 2 6 sump cop
        xcoutn5 2 7 sumn con
        xcoutp6 1 1 sump cop
        xcoutn6 1 2 sumn con
        xcoutn7 1 3 sumn con
        xcina   1 4 xa   ia
        xcoutp7 1 5 sump cop
        xcoutp8 1 6 sump cop
        xcoutn8 1 7 sumn con
    }
}

proc array_snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc array_min {values} { return [tcl::mathfunc::min {*}$values] }
proc array_max {values} { return [tcl::mathfunc::max {*}$values] }

# substrate tie (psd) and n-well tie (nsd) strips with their Metal1
proc array_ptie {x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    sg13g2::subconn_draw
}

proc array_ntie {x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint nsc
    box grow c 0.07
    paint nsd
    rect m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
}

# vertical Metal3 line, 0.3 um wide
proc array_vline {x y1 y2} {
    rect m3 [expr {$x - 0.15}] [array_min [list $y1 $y2]] [expr {$x + 0.15}] [array_max [list $y1 $y2]]
}

# horizontal line on Metal2 or Metal4, 0.3 um wide
proc array_hline {layer y x1 x2} {
    rect $layer [array_min [list $x1 $x2]] [expr {$y - 0.15}] [array_max [list $x1 $x2]] [expr {$y + 0.15}]
}

# transmission gate column of the input side (nf 1, l 1): nmos below with its
# gate contact on top, pmos above with its gate contact below; x0 is the left
# edge of both active areas and ytop the top of the nmos
proc array_switch_column {names x0 ytop gap wn wp} {
    lassign $names nname pname
    set yn [expr {$ytop - $wn - 0.55}]
    set yp [expr {$ytop + $gap}]
    dev $nname sg13_lv_nmos $x0 $yn w $wn l 1 nf 1 topc 1 botc 0
    dev $pname sg13_lv_pmos [expr {$x0 - 0.31}] $yp w $wp l 1 nf 1 topc 0 botc 1

    # gate contacts up to Metal3
    via v2 [expr {$x0 + 0.84}] [expr {$ytop - 0.15}]
    via v2 [expr {$x0 + 0.84}] [expr {$yp + 0.15}]

    # right diffusions joined in Metal2, kept clear of the gate pads
    rect m2 [expr {$x0 + 1.48}] [expr {$ytop - 0.6}] [expr {$x0 + 1.68}] [expr {$yp + 0.6}]

    # left diffusions joined in Metal3
    via v2 [expr {$x0 + 0.15}] [expr {$ytop - 1.0}]
    via v2 [expr {$x0 + 0.15}] [expr {$yp + 1.0}]
    rect m3 [expr {$x0 + 0.05}] [expr {$ytop - 1.0}] [expr {$x0 + 0.25}] [expr {$yp + 1.0}]

    # right diffusion leaves from the top of the pmos
    via v2 [expr {$x0 + 1.53}] [expr {$yp + $wp}]

    # pmos gate jogs right to pass the nmos gate line
    rect m3 [expr {$x0 + 0.69}] $yp [expr {$x0 + 1.63}] [expr {$yp + 0.3}]
    return [list $yn $yp]
}

# output transmission gate (l 0.13, fingers of 2 or 4 um): left and right
# Metal3 verticals carry the even and odd diffusions; gates go to two Metal2
# lines g1 (lower) and g2 (upper) in the gap between nmos and pmos
proc array_tgate {names x ytop gap nmos pmos ngate pgate} {
    lassign $names nname pname
    lassign $nmos wn nfn
    lassign $pmos wp nfp
    set active [expr {$x + 0.65}]
    set widthn [expr {0.3 + 0.51 * $nfn}]
    set widthp [expr {0.3 + 0.51 * $nfp}]
    set yn [expr {$ytop - $wn - 0.55}]
    set yp [expr {$ytop + $gap}]
    dev $nname sg13_lv_nmos $active $yn w $wn l 0.13 nf $nfn topc 1 botc 0 conn_gates 1
    dev $pname sg13_lv_pmos [expr {$active - 0.31}] $yp w $wp l 0.13 nf $nfp topc 0 botc 1 conn_gates 1
    set right [expr {$active + max($widthn, $widthp) + 0.5}]

    # straps: even fingers at the lower level, odd ones higher
    foreach {count ylow yhigh} [list $nfn [expr {$yn + 0.75}] [expr {$yn + 1.55}] \
                                     $nfp [expr {$yp + 0.9}] [expr {$yp + 1.75}]] {
        set lastodd 0
        for {set k 0} {$k <= $count} {incr k} {
            set xs [expr {$active + 0.15 + 0.51 * $k}]
            if {$k % 2 == 0} {
                via v2 $xs $ylow
                set lasteven $xs
            } else {
                via v2 $xs $yhigh
                if {$lastodd == 0} { set firstodd $xs }
                set lastodd $xs
            }
        }
        rect m3 $x [expr {$ylow - 0.15}] [expr {$lasteven + 0.15}] [expr {$ylow + 0.15}]
        rect m3 [expr {$firstodd - 0.15}] [expr {$yhigh - 0.15}] [expr {$right + 0.15}] [expr {$yhigh + 0.15}]
    }
    rect m3 $x [expr {$yn + 0.6}] [expr {$x + 0.3}] [expr {$yp + 1.05}]
    rect m3 [expr {$right - 0.15}] [expr {$yn + 1.4}] [expr {$right + 0.15}] [expr {$yp + 1.9}]

    # gates: straight down or up in Metal2 to the near line, over it in Metal3 to the
    # far one; both taps sit on a finger pad of the comb-shaped gate strap
    set g1 [expr {$ytop + 0.37}]
    set g2 [expr {$ytop + 0.88}]
    set xg [expr {$active + 0.405}]
    if {$ngate eq "g1"} {
        rect m2 [expr {$xg - 0.15}] [expr {$ytop - 0.1}] [expr {$xg + 0.15}] $g1
    } else {
        via v2 $xg [expr {$ytop - 0.145}]
        via v2 $xg $g2
        rect m3 [expr {$xg - 0.15}] [expr {$ytop - 0.295}] [expr {$xg + 0.15}] [expr {$g2 + 0.15}]
    }
    set xg [expr {$active + 1.425}]
    if {$pgate eq "g2"} {
        rect m2 [expr {$xg - 0.15}] $g2 [expr {$xg + 0.15}] [expr {$yp + 0.1}]
    } else {
        via v2 $xg [expr {$yp + 0.145}]
        via v2 $xg $g1
        rect m3 [expr {$xg - 0.15}] [expr {$g1 - 0.15}] [expr {$xg + 0.15}] [expr {$yp + 0.295}]
    }
    return [expr {$right - 0.15}]
}

# amplifier-side nmos switch (w 1, l 0.13); flip puts the gate contact below
proc array_side_switch {name x y flip} {
    if {$flip} {
        dev $name sg13_lv_nmos $x $y w 1 l 0.13 nf 1 topc 0 botc 1
        return [list [expr {$y + 0.87}] [expr {$y + 0.15}]]
    }
    dev $name sg13_lv_nmos $x $y w 1 l 0.13 nf 1 topc 1 botc 0
    return [list [expr {$y + 0.68}] [expr {$y + 1.4}]]
}

proc array_pin {pinsname net layer x1 y1 x2 y2} {
    upvar $pinsname pins
    pin $net $layer $x1 $y1 $x2 $y2
    set rect [list $layer]
    foreach value [list $x1 $y1 $x2 $y2] { lappend rect [array_snap $value] }
    dict lappend pins $net $rect
}

proc draw_array {} {
    load array
    set pins [dict create]

    # floorplan
    set width 91.6
    set ay 20.0
    set pitch 9.55
    set unit 9.31
    set rowy [list 0 11.36 22.72 34.08 45.44]
    set ringx [expr {8 * $pitch}]
    set ytop4 [expr {$ay + [lindex $rowy 4]}]
    set top [expr {$ytop4 + $unit}]
    set right [expr {$ringx + $unit}]

    # top plates: tab direction, Metal3 hop offset from the unit centre, Metal4 track
    set hop [dict create sump {down -2.1} xa {down -1.2} xb {up 1.2} sumn {up 2.1}]
    set toptrack [dict create sump [expr {$ay + 2.655}] xa [expr {$ay + 6.655}] \
                              xb [expr {$ytop4 + 2.655}] sumn [expr {$ytop4 + 6.655}]]
    set shields [list [expr {$ay + 4.655}] [expr {$ytop4 + 4.655}]]
    set bottomslot [dict create cop 0 ia 1 ib 1 vss 1 con 2]

    # buses under the right ring column, vss between the high-impedance ones
    set bus [dict create]
    foreach net {cop con vss sump vss xa xb vss sumn vss} k {0 1 2 3 4 5 6 7 8 9} {
        dict lappend bus $net [expr {$ringx + 0.9 + 0.8 * $k}]
    }

    set xin 5.0
    set colpitch 2.4
    set ynt 7.85
    set yvss 2.45
    set yvdd 17.6
    set busin [dict create ia 18.75 ib 19.45]
    set xcentre [expr {4 * $pitch + 4.655}]
    # drops of ia and ib clear of the xa hop; the ib one ends below the xb hop
    set drop [dict create ia [expr {$xcentre + 0.3}] ib [expr {$xcentre + 1.2}]]

    # dummy ring: plates merged, top tied to bottom in the side gaps
    for {set i 0} {$i <= 8} {incr i} {
        for {set j 0} {$j <= 4} {incr j} {
            if {$i == 0 || $i == 8 || $j == 0 || $j == 4} {
                dev xdummy${i}_$j cap_cmim [expr {$i * $pitch}] [expr {$ay + [lindex $rowy $j]}] w 8.11 l 8.11
            }
        }
    }
    rect m5 0 $ay $right [expr {$ay + $unit}]
    rect m5 0 $ytop4 $right $top
    rect m5 0 $ay $unit $top
    rect m5 $ringx $ay $right $top
    rect m6 0.8 [expr {$ay + 0.8}] [expr {$right - 0.8}] [expr {$ay + 8.51}]
    rect m6 0.8 [expr {$ytop4 + 0.8}] [expr {$right - 0.8}] [expr {$top - 0.8}]
    rect m6 0.8 [expr {$ay + 0.8}] 8.51 [expr {$top - 0.8}]
    rect m6 [expr {$ringx + 0.8}] [expr {$ay + 0.8}] [expr {$ringx + 8.51}] [expr {$top - 0.8}]
    foreach j {0 1 2 3} {
        set yc [expr {$ay + ([lindex $rowy $j] + $unit + [lindex $rowy [expr {$j + 1}]]) / 2.0}]
        foreach xc [list 3.655 5.655 [expr {$ringx + 3.655}] [expr {$ringx + 5.655}]] {
            rect via5 [expr {$xc - 0.31}] [expr {$yc - 0.31}] [expr {$xc + 0.31}] [expr {$yc + 0.31}]
        }
    }

    # vss shields under the top and bottom ring rows, tied to the ring
    foreach y $shields {
        array_hline m4 $y $pitch [expr {[array_max [dict get $bus vss]] + 0.15}]
        for {set i 1} {$i <= 8} {incr i} {
            via v4 [expr {$i * $pitch + 0.5}] $y
        }
        foreach xb [dict get $bus vss] {
            via v3 $xb $y
        }
    }

    # core units: top plate through a TopMetal1 tab into the gap below (sump, xa) or
    # above (sumn, xb), over a Metal3 hop to its track under a ring row; bottom
    # plate straight down to a Metal4 track under the unit
    set tracks [dict create]
    set hopx [dict create]
    foreach {name row column topnet bottomnet} [array_units] {
        set x [expr {$column * $pitch}]
        set y [expr {$ay + [lindex $rowy $row]}]
        set xc [expr {$x + 4.655}]
        dev $name cap_cmim $x $y w 8.11 l 8.11
        if {![dict exists $bottomslot $bottomnet]} { error "array: no bottom track for $bottomnet" }
        if {$topnet eq $bottomnet} {
            # a dummy ties its tab to its own bottom plate
            rect m6 [expr {$xc - 2.6}] [expr {$y - 1.18}] [expr {$xc - 0.96}] [expr {$y + 1.3}]
            rect m5 [expr {$xc - 2.09}] [expr {$y - 0.86}] [expr {$xc - 1.47}] $y
            rect via5 [expr {$xc - 2.09}] [expr {$y - 0.86}] [expr {$xc - 1.47}] [expr {$y - 0.24}]
        } elseif {[dict exists $hop $topnet]} {
            lassign [dict get $hop $topnet] direction offset
            set xh [expr {$xc + $offset}]
            if {$direction eq "down"} {
                set xt [expr {$xc - 1.78}]
                set tab [list [expr {$y - 1.18}] [expr {$y + 1.3}]]
                set cut [list [expr {$y - 0.86}] [expr {$y - 0.24}]]
                set island [list [expr {$y - 1.35}] [expr {$y - 0.24}]]
                set yv [expr {$y - 1.2}]
            } else {
                set xt [expr {$xc + 1.78}]
                set tab [list [expr {$y + $unit - 1.3}] [expr {$y + $unit + 1.18}]]
                set cut [list [expr {$y + $unit + 0.24}] [expr {$y + $unit + 0.86}]]
                set island [list [expr {$y + $unit + 0.24}] [expr {$y + $unit + 1.35}]]
                set yv [expr {$y + $unit + 1.2}]
            }
            rect m6 [expr {$xt - 0.82}] [lindex $tab 0] [expr {$xt + 0.82}] [lindex $tab 1]
            rect m5 [array_min [list [expr {$xt - 0.31}] [expr {$xh - 0.15}]]] [lindex $island 0] \
                    [array_max [list [expr {$xt + 0.31}] [expr {$xh + 0.15}]]] [lindex $island 1]
            rect via5 [expr {$xt - 0.31}] [lindex $cut 0] [expr {$xt + 0.31}] [lindex $cut 1]
            via v4 $xh $yv
            via v3 $xh $yv
            rect m4 [expr {$xh - 0.2}] [expr {$yv - 0.2}] [expr {$xh + 0.2}] [expr {$yv + 0.2}]
            set yt [dict get $toptrack $topnet]
            array_vline $xh $yv $yt
            via v3 $xh $yt
            dict lappend hopx $topnet $xh
        } else {
            error "array: no top track for $topnet"
        }
        set yb [expr {$y + 2.155 + 1.5 * [dict get $bottomslot $bottomnet]}]
        via v4 $xc $yb
        dict lappend tracks [list $yb $bottomnet] $xc
    }

    # top-plate tracks: sump and sumn over the whole core for equal loads
    set busy [dict create]
    dict for {net xs} $hopx {
        set y [dict get $toptrack $net]
        set xb [lindex [dict get $bus $net] 0]
        set lo [expr {[array_min $xs] - 0.15}]
        if {$net eq "sump" || $net eq "sumn"} { set lo [expr {$pitch + 0.5}] }
        array_hline m4 $y $lo [expr {$xb + 0.15}]
        via v3 $xb $y
        dict lappend busy $net $y
    }

    # bottom-plate tracks run right to the net's bus, to the ring (vss) or to the input drop
    set dropy [dict create]
    dict for {key xs} $tracks {
        lassign $key y net
        set lo [expr {[array_min $xs] - 0.15}]
        set hi [expr {[array_max $xs] + 0.15}]
        foreach other [dict keys $tracks] {
            lassign $other yo neto
            if {$neto ne $net && abs($yo - $y) < 0.505} { error "array: tracks of $net and $neto collide at y $y" }
        }
        if {$net eq "vss"} {
            via v4 [expr {$ringx + 0.5}] $y
            set hi [expr {$ringx + 0.65}]
        } elseif {[dict exists $drop $net]} {
            set xd [dict get $drop $net]
            via v3 $xd $y
            set lo [array_min [list $lo [expr {$xd - 0.15}]]]
            set hi [array_max [list $hi [expr {$xd + 0.15}]]]
            dict lappend dropy $net $y
        } else {
            set xb [lindex [dict get $bus $net] 0]
            via v3 $xb $y
            set hi [expr {$xb + 0.15}]
            dict lappend busy $net $y
        }
        array_hline m4 $y $lo $hi
    }

    # input switches: nine pixels, shorting switch, compensation A, reference, compensation B
    set columns {
        {mna0 mpa0} vin0 ia pa0 pa0_b 4 8
        {mna1 mpa1} vin1 ia pa1 pa1_b 4 8
        {mna2 mpa2} vin2 ia pa2 pa2_b 4 8
        {mna3 mpa3} vin3 ia pa3 pa3_b 4 8
        {mna4 mpa4} vin4 ia pa4 pa4_b 4 8
        {mna5 mpa5} vin5 ia pa5 pa5_b 4 8
        {mna6 mpa6} vin6 ia pa6 pa6_b 4 8
        {mna7 mpa7} vin7 ia pa7 pa7_b 4 8
        {mna8 mpa8} vin8 ia pa8 pa8_b 4 8
        {mnsh mpsh} ia ib sh sh_b 4 8
        {mnca mpca} ia ia rb_b rb 2 4
        {mnrb mprb} vref ib rb rb_b 4 8
        {mncb mpcb} ib ib rb_b rb 2 4
    }
    set jumpery [dict create rb 1.05 rb_b 1.65]
    set jumperx [dict create]
    set busx [dict create]
    set k 0
    foreach {names left rightnet ngate pgate wn wp} $columns {
        set x0 [expr {$xin + $k * $colpitch}]
        lassign [array_switch_column $names $x0 $ynt 0.6 $wn $wp] yn yp

        # left diffusion: a bottom pin or up to its bus
        set xl [expr {$x0 + 0.15}]
        if {[dict exists $busin $left]} {
            array_vline $xl [expr {$yp + 1.0}] [dict get $busin $left]
            via v3 $xl [dict get $busin $left]
            dict lappend busx $left $xl
        } else {
            rect m3 [expr {$x0 + 0.05}] 0 [expr {$x0 + 0.25}] [expr {$ynt - 1.0}]
            array_pin pins $left m3 [expr {$x0 + 0.05}] 0 [expr {$x0 + 0.25}] 0.5
        }

        # right diffusion up to its bus
        set xr [expr {$x0 + 1.53}]
        array_vline $xr [expr {$yp + $wp}] [dict get $busin $rightnet]
        via v3 $xr [dict get $busin $rightnet]
        dict lappend busx $rightnet $xr

        # gate lines down to the bottom edge, shared gates joined on a jumper
        foreach net [list $ngate $pgate] xg [list [expr {$x0 + 0.84}] $xr] ytopline [list [expr {$ynt - 0.15}] [expr {$yp + 0.15}]] {
            set ylow 0
            if {[dict exists $jumpery $net]} {
                via v2 $xg [dict get $jumpery $net]
                dict lappend jumperx $net $xg
                if {[dict exists $pins $net]} { set ylow [expr {[dict get $jumpery $net] - 0.15}] }
            }
            rect m3 [expr {$xg - 0.1}] $ylow [expr {$xg + 0.1}] $ytopline
            if {$ylow == 0} {
                array_pin pins $net m3 [expr {$xg - 0.1}] 0 [expr {$xg + 0.1}] 0.5
            }
        }
        incr k
    }
    set xinend [expr {$xin + ($k - 1) * $colpitch + 1.99}]
    dict for {net xs} $jumperx {
        array_hline m2 [dict get $jumpery $net] [expr {[array_min $xs] - 0.15}] [expr {[array_max $xs] + 0.15}]
    }
    dict for {net y} $busin {
        set xs [concat [dict get $busx $net] [dict get $drop $net]]
        array_hline m4 $y [expr {[array_min $xs] - 0.15}] [expr {[array_max $xs] + 0.15}]
        via v3 [dict get $drop $net] $y
        array_vline [dict get $drop $net] $y [array_max [dict get $dropy $net]]
    }

    # output switches: outp | OP | cop | VP | vocm | VN | con | ON | outn
    set xout 59.75
    set verticals [list $xout]
    set x $xout
    foreach {names nmos pmos ngate pgate} {
        {mnop mpop} {2 4} {2 8} g1 g2
        {mnvp mpvp} {2 3} {4 3} g2 g1
        {mnvn mpvn} {2 3} {4 3} g2 g1
        {mnon mpon} {2 4} {2 8} g1 g2
    } {
        set x [array_tgate $names $x $ynt 1.3 $nmos $pmos $ngate $pgate]
        lappend verticals $x
    }
    lassign $verticals xoutp xcop xvocm xcon xoutn
    set xoutend [expr {$xoutn + 0.3}]
    array_hline m2 [expr {$ynt + 0.37}] $xout [expr {$width - 1.15}]
    array_hline m2 [expr {$ynt + 0.88}] $xout [expr {$width - 1.75}]

    # substrate tie and vss rail along the bottom, n-well ties and vdd rail above the pmos rows
    array_ptie [expr {$xin - 0.5}] [expr {$yvss - 0.15}] [expr {$xoutend + 0.5}] [expr {$yvss + 0.15}]
    rect m2 [expr {$xin - 0.55}] [expr {$yvss - 0.25}] $width [expr {$yvss + 0.25}]
    rect m2 [expr {$xin - 0.55}] [expr {$yvdd - 0.25}] $width [expr {$yvdd + 0.25}]
    foreach {x1 y1 x2} [list $xin [expr {$ynt + 0.66}] $xinend $xout [expr {$ynt + 1.36}] $xoutend] {
        rect nwell [expr {$x1 - 1.0}] $y1 [expr {$x2 + 1.0}] [expr {$yvdd + 0.5}]
        array_ntie [expr {$x1 - 0.5}] [expr {$yvdd - 0.15}] [expr {$x2 + 0.5}] [expr {$yvdd + 0.15}]
        for {set x [expr {$x1 + 0.84}]} {$x < $x2} {set x [expr {$x + $colpitch}]} {
            via v1 $x $yvdd
        }
    }
    for {set x [expr {$xin + 0.84}]} {$x < $xoutend} {set x [expr {$x + $colpitch}]} {
        via v1 $x $yvss
    }

    # output exits: outp, vocm and outn on Metal4 to the edge, cop and con from their buses
    set edge [expr {$width - 0.45}]
    foreach {net xv y} [list outp $xoutp 4.45 vocm $xvocm 5.95 outn $xoutn 7.45] {
        array_vline [expr {$xv + 0.15}] $y [expr {$ynt + 1.3}]
        via v3 [expr {$xv + 0.15}] $y
        array_hline m4 $y [expr {$xv + 0.15}] $edge
        stack 2 4 $edge $y
        array_pin pins $net m2 [expr {$width - 0.6}] [expr {$y - 0.25}] $width [expr {$y + 0.25}]
    }
    foreach {net xv y} [list cop $xcop [expr {$ynt + 1.75}] con $xcon [expr {$ynt + 2.55}]] {
        set xb [lindex [dict get $bus $net] 0]
        via v3 [expr {$xv + 0.15}] $y
        array_hline m4 $y [expr {$xv + 0.15}] $xb
        via v3 $xb $y
        dict lappend busy $net $y
    }

    # az2_b (g1) and az2 (g2) jog up to pins one micron apart
    foreach {net yline ypin xj} [list az2_b [expr {$ynt + 0.37}] 8.95 [expr {$width - 1.3}] \
                                      az2 [expr {$ynt + 0.88}] 10.45 [expr {$width - 1.9}]] {
        via v2 $xj $yline
        via v2 $xj $ypin
        array_vline $xj $yline $ypin
        rect m2 [expr {$xj - 0.15}] [expr {$ypin - 0.25}] $width [expr {$ypin + 0.25}]
        array_pin pins $net m2 [expr {$width - 0.6}] [expr {$ypin - 0.25}] $width [expr {$ypin + 0.25}]
    }

    # amplifier-side switches beside the array at mid height, A group below the
    # middle tie and B mirrored above
    set ym [expr {$ay + [lindex $rowy 2] + $unit / 2.0}]
    set xd [expr {$right + 0.89}]
    set vsstap [lindex [dict get $bus vss] end]
    set gate [dict create bt [expr {$xd + 1.6}] bx [expr {$xd + 2.2}] bs [expr {$xd + 2.8}]]
    set gatey [dict create]
    foreach {name flip offset left rightnet gatenet} {
        mbxa 0 -2.35 xa sumn bx
        mbta 0 -4.55 xa sump bt
        mbsa 0 -6.75 xa vss bs
        mbxb 1 0.8 xb sump bx
        mbtb 1 3.0 xb sumn bt
        mbsb 1 5.2 xb vss bs
    } {
        set y [expr {$ym + $offset}]
        lassign [array_side_switch $name $xd $y $flip] ylane ygate
        set xl [lindex [dict get $bus $left] 0]
        array_hline m2 $ylane $xl [expr {$xd + 0.25}]
        via v2 $xl $ylane
        dict lappend busy $left $ylane
        if {$rightnet eq "vss"} {
            if {$flip} {
                rect m1 [expr {$xd + 0.53}] [expr {$y + 1.2}] [expr {$xd + 0.79}] [expr {$y + 2.1}]
            } else {
                rect m1 [expr {$xd + 0.53}] [expr {$y - 0.55}] [expr {$xd + 0.79}] [expr {$y + 0.35}]
            }
        } else {
            stack 2 4 [expr {$xd + 0.66}] $ylane
            set xr [lindex [dict get $bus $rightnet] 0]
            array_hline m4 $ylane $xr [expr {$xd + 0.81}]
            via v3 $xr $ylane
            dict lappend busy $rightnet $ylane
        }
        set xg [dict get $gate $gatenet]
        rect m2 [expr {$xd + 0.305}] [expr {$ygate - 0.145}] [expr {$xg + 0.15}] [expr {$ygate + 0.145}]
        via v2 $xg $ygate
        dict lappend gatey $gatenet $ygate
    }
    foreach y [list [expr {$ym - 7.4}] $ym [expr {$ym + 7.4}]] {
        array_ptie [expr {$xd - 0.3}] [expr {$y - 0.15}] [expr {$xd + 1.1}] [expr {$y + 0.15}]
        rect m1 [expr {$vsstap - 0.15}] [expr {$y - 0.15}] [expr {$xd - 0.3}] [expr {$y + 0.15}]
        stack 1 3 $vsstap $y
    }

    # sump and sumn pins continue the MBTA and MBTB lanes to the edge
    foreach {net y} [list sump [expr {$ym - 3.87}] sumn [expr {$ym + 3.87}]] {
        array_hline m4 $y [expr {$xd + 0.81}] $edge
        stack 2 4 $edge $y
        array_pin pins $net m2 [expr {$width - 0.6}] [expr {$y - 0.25}] $width [expr {$y + 0.25}]
    }

    # gate lines: bt and bx to the bottom edge, bs to the right edge
    foreach net {bt bx} {
        set xg [dict get $gate $net]
        array_vline $xg 0 [array_max [dict get $gatey $net]]
        array_pin pins $net m3 [expr {$xg - 0.15}] 0 [expr {$xg + 0.15}] 0.5
    }
    # bs leaves below the group, away from the sump and sumn pins
    set xg [dict get $gate bs]
    set ybs [expr {$ym - 9.6}]
    array_vline $xg $ybs [array_max [dict get $gatey bs]]
    via v2 $xg $ybs
    rect m2 [expr {$xg - 0.15}] [expr {$ybs - 0.25}] $width [expr {$ybs + 0.25}]
    array_pin pins bs m2 [expr {$width - 0.6}] [expr {$ybs - 0.25}] $width [expr {$ybs + 0.25}]

    # buses; the first vss one also reaches the rail
    dict for {net ys} $busy {
        set xb [lindex [dict get $bus $net] 0]
        array_vline $xb [array_min $ys] [array_max $ys]
    }
    set vssbus [dict get $bus vss]
    via v2 [lindex $vssbus 0] $yvss
    array_vline [lindex $vssbus 0] $yvss [lindex $shields 1]
    foreach xb [lrange $vssbus 1 end] {
        array_vline $xb [lindex $shields 0] [lindex $shields 1]
    }

    # supplies
    foreach {net y} [list vss $yvss vdd $yvdd] {
        array_pin pins $net m2 [expr {$width - 1.5}] [expr {$y - 0.75}] $width [expr {$y + 0.75}]
    }
    return $pins
}
