# y in block coordinates from the distance d to the horizontal axis on side s (+1 up, -1 down)
proc cmfb_y {s d} {
    return [expr {11.25 + $s * $d}]
}

proc cmfb_rect {layer s x1 d1 x2 d2} {
    rect $layer $x1 [cmfb_y $s $d1] $x2 [cmfb_y $s $d2]
}

proc cmfb_via {type s x d} {
    via $type $x [cmfb_y $s $d]
}

proc cmfb_stack {a b s x d} {
    stack $a $b $x [cmfb_y $s $d]
}

# a transistor centred at x and at distance d from the axis
proc cmfb_mos {name type s x d w args} {
    set hw [expr {$type eq "sg13_lv_pmos" ? 0.715 : 0.405}]
    set hh [expr {$w / 2.0 + 0.37}]
    set y [cmfb_y $s $d]
    set b [dev $name $type [expr {$x - $hw}] [expr {$y - $hh}] w $w l 0.13 nf 1 {*}$args]
    lassign $b x1 y1 x2 y2
    if {abs($x2 - $x1 - 2 * $hw) > 0.001 || abs($y2 - $y1 - 2 * $hh) > 0.001} {
        error "cmfb: $name has an unexpected box $b"
    }
    return $b
}

# the gate contact of a device centred at distance dc, on its far (+1) or near (-1) end
proc cmfb_pad {dc w end} {
    return [list [expr {$dc + $end * ($w / 2.0 + 0.14)}] [expr {$dc + $end * ($w / 2.0 + 0.30)}]]
}

# metal1 from a gate contact to a metal2 track at distance dt, with its via
proc cmfb_gate {s x pad dt} {
    lassign $pad a b
    set far [expr {abs($a - $dt) > abs($b - $dt) ? $a : $b}]
    cmfb_rect m1 $s [expr {$x - 0.13}] $far [expr {$x + 0.13}] $dt
    cmfb_via v1 $s $x $dt
}

# an unused gate contact is widened to the metal1 minimum area
proc cmfb_spare {s x pad} {
    lassign $pad a b
    cmfb_rect m1 $s [expr {$x - 0.3}] $a [expr {$x + 0.3}] $b
}

# a dummy has all its metal1 merged into one piece, and so all terminals on one net
proc cmfb_dummy {name type s x dc w} {
    cmfb_mos $name $type $s $x $dc $w viagate 0 viasrc 0 viadrn 0
    cmfb_rect m1 $s [expr {$x - 0.405}] [expr {$dc - $w / 2.0 - 0.3}] \
        [expr {$x + 0.405}] [expr {$dc + $w / 2.0 + 0.3}]
}

# a gate track reaches the rightmost gate on it
proc cmfb_track {tracksVar key x} {
    upvar $tracksVar tracks
    if {![dict exists $tracks $key] || [dict get $tracks $key] < $x} {
        dict set tracks $key $x
    }
}

proc cmfb_ntap {x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint nsc
    box [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    paint nsd
    rect m1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
}

proc cmfb_ptap {x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    sg13g2::subconn_draw
}

# a port on the block edge, added to the dict of pins
proc cmfb_pin {pinsVar name layer x1 y1 x2 y2} {
    upvar $pinsVar pins
    set corners [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    pin $name $layer {*}$corners
    set r [list $layer]
    foreach v $corners {
        lappend r [expr {double(round($v * 1000)) / 1000}]
    }
    dict lappend pins $name $r
}

proc cmfb_edge_pin {pinsVar name s d1 d2} {
    upvar $pinsVar pins
    cmfb_pin pins $name m2 0 [cmfb_y $s $d1] 0.8 [cmfb_y $s $d2]
}

proc draw_cmfb {} {
    load cmfb
    set pins [dict create]

    # rows, as distances from the axis: nmos active ends at an, pmos active starts at ap
    set an 5.8
    set ap 6.8
    set xtie(left) 6.2
    set xtie(right) 16.9
    array set xline {vdd 1.2 vocm 1.8 az2 2.4 az2_b 3.0 p1 3.6 p2 4.2 p1_b 4.8 p2_b 5.4}
    array set dinner {az2 1.0 p2 1.5 p1 2.0 az2_b 2.5 hold 3.0}
    array set douter {p1_b 9.6 p2_b 10.1 az2 10.6 az2_b 11.1}
    set tracks [dict create]

    # supply ties
    foreach side {left right} {
        set x $xtie($side)
        cmfb_ptap [expr {$x - 0.2}] [cmfb_y -1 5.6] [expr {$x + 0.2}] [cmfb_y 1 5.6]
        foreach s {1 -1} {
            cmfb_ntap [expr {$x - 0.2}] [cmfb_y $s $ap] [expr {$x + 0.2}] [cmfb_y $s [expr {$ap + 2.0}]]
            cmfb_stack 1 4 $s $x 4.0
            cmfb_stack 1 4 $s $x 8.5
        }
    }
    foreach s {1 -1} {
        cmfb_rect nwell $s 5.5 6.4 17.6 9.3
    }

    # transmission gates, mirrored about the axis: p half above, n half below
    foreach {s half} {1 P -1 N} {
        set columns [list \
            1 O 2.0 az2_b az2 \
            2 V 2.0 az2 az2_b \
            3 1 0.5 p1 p1_b \
            4 2 0.5 p2 p2_b]
        foreach {k kind w gn gp} $columns {
            set x [expr {7.5 + 1.5 * $k}]
            set dn [expr {$an - $w / 2.0}]
            set dp [expr {$ap + $w / 2.0}]
            cmfb_mos XS$kind${half}N sg13_lv_nmos $s $x $dn $w viagate 0
            cmfb_mos XS$kind${half}P sg13_lv_pmos $s $x $dp $w viagate 0

            # nmos gate toward the axis, pmos gate away from it
            cmfb_gate $s $x [cmfb_pad $dn $w -1] $dinner($gn)
            cmfb_spare $s $x [cmfb_pad $dn $w 1]
            cmfb_gate $s $x [cmfb_pad $dp $w 1] $douter($gp)
            cmfb_spare $s $x [cmfb_pad $dp $w -1]
            cmfb_track tracks "$s $gn $dinner($gn)" $x
            cmfb_track tracks "$s $gp $douter($gp)" $x

            # drain and source strips run through both devices
            foreach dx {-0.255 0.255} {
                cmfb_rect m2 $s [expr {$x + $dx - 0.1}] [expr {$an - $w + 0.03}] \
                    [expr {$x + $dx + 0.1}] [expr {$ap + $w - 0.03}]
            }
        }

        # neighbouring strips of one net are joined
        cmfb_rect m2 $s 9.155 3.83 10.345 8.77
        cmfb_rect m2 $s 10.655 4.3 11.845 7.27
        cmfb_rect m2 $s 12.155 5.33 13.345 7.27

        # row-end dummies
        cmfb_dummy XDNL$half sg13_lv_nmos $s 7.5 [expr {$an - 1.0}] 2.0
        cmfb_dummy XDPL$half sg13_lv_pmos $s 7.5 [expr {$ap + 1.0}] 2.0
        cmfb_dummy XDNR$half sg13_lv_nmos $s 15.0 [expr {$an - 0.25}] 0.5
        cmfb_dummy XDPR$half sg13_lv_pmos $s 15.0 [expr {$ap + 0.25}] 0.5
        cmfb_rect m1 $s 6.4 4.6 7.095 5.0
        cmfb_rect m1 $s 6.4 7.6 7.095 8.0
        cmfb_rect m1 $s 15.405 5.1 16.7 5.5
        cmfb_rect m1 $s 15.405 7.0 16.7 7.4

        # drain and source nets onto metal4
        cmfb_stack 2 4 $s 8.745 7.8
        cmfb_stack 2 4 $s 9.75 6.3
        cmfb_stack 2 4 $s 13.755 6.3
        cmfb_stack 2 4 $s 11.25 4.6
        cmfb_via v2 $s 12.75 6.9
        cmfb_rect m3 $s 12.6 6.9 12.9 10.7
        cmfb_via v3 $s 12.75 10.7

        cmfb_rect m4 $s 6.2 3.85 16.9 4.15
        cmfb_rect m4 $s 1.8 4.45 11.25 4.75
        cmfb_rect m4 $s 9.75 6.15 17.7 6.45
        cmfb_rect m4 $s 0.5 7.65 8.745 7.95
        cmfb_rect m4 $s 1.2 8.35 16.9 8.65
        cmfb_rect m4 $s 12.75 10.55 28.6 10.85
    }

    # middle row: S1B, S2B, SAZ and SH between end dummies
    set middle {XS1B 9.75 0.3 p1 XS2B 11.25 0.3 p2 XSAZ 12.75 0.5 az2 XSH 14.25 0.3 hold}
    foreach {name x w g} $middle {
        cmfb_mos $name sg13_lv_nmos 1 $x 0 $w viagate 0
        cmfb_gate 1 $x [cmfb_pad 0 $w 1] $dinner($g)
        cmfb_spare 1 $x [cmfb_pad 0 $w -1]
        cmfb_track tracks "1 $g $dinner($g)" $x
    }
    cmfb_dummy XDML sg13_lv_nmos 1 8.25 0 0.3
    cmfb_dummy XDMR sg13_lv_nmos 1 15.75 0 0.3
    cmfb_rect m1 1 6.4 -0.1 7.845 0.1
    cmfb_rect m1 1 16.155 -0.1 16.7 0.1

    # the 0.3 um devices have contact metal below the minimum area, so it is joined or widened
    cmfb_rect m1 1 9.195 -0.105 9.645 0.105
    cmfb_rect m1 1 9.855 -0.105 11.145 0.105
    cmfb_rect m1 1 11.355 -0.105 12.645 0.105
    cmfb_rect m1 1 12.855 -0.105 14.145 0.105
    cmfb_rect m1 1 14.355 -0.105 14.805 0.105

    cmfb_rect m2 1 9.395 -0.38 9.595 0.38
    cmfb_rect m2 1 9.905 -0.38 11.095 0.38
    cmfb_rect m2 1 11.405 -0.38 12.595 0.38
    cmfb_rect m2 1 12.905 -0.38 14.095 0.38
    cmfb_rect m2 1 14.405 -0.38 14.605 0.38

    # vbf and rbot leave through metal3 stubs, vcmfb straight up to metal4
    foreach x {9.495 13.5} {
        cmfb_via v2 1 $x 0
        cmfb_rect m3 1 [expr {$x - 0.15}] -1.5 [expr {$x + 0.15}] 0
        cmfb_via v3 1 $x -1.5
    }
    cmfb_via v2 1 10.5 0
    cmfb_rect m3 1 10.35 0 10.65 0.6
    cmfb_via v3 1 10.5 0.6
    cmfb_stack 2 4 1 12.0 0
    cmfb_stack 2 4 1 14.505 0
    cmfb_rect m4 1 0.5 -0.15 18.95 0.15
    cmfb_rect m4 1 0.5 -1.65 13.5 -1.35
    cmfb_rect m4 1 10.5 0.45 16.5 0.75

    # gate tracks run left to their metal3 lines; hold goes straight to its pin
    dict for {key xmax} $tracks {
        lassign $key s net d
        if {$net eq "hold"} {
            set x1 0.8
        } else {
            set x1 [expr {$xline($net) - 0.15}]
            cmfb_via v2 $s $xline($net) $d
        }
        cmfb_rect m2 $s $x1 [expr {$d - 0.1}] [expr {$xmax + 0.15}] [expr {$d + 0.1}]
    }

    # metal3 lines at the left edge join the two halves
    set lines {
        vdd -8.5 10.65
        vocm -4.6 6.05
        az2 -10.6 10.6
        az2_b -11.1 11.1
        p1 -2.0 4.55
        p2 -1.5 11.25
        p1_b -9.6 11.25
        p2_b -10.1 11.25
    }
    foreach {net d1 d2} $lines {
        set x $xline($net)
        rect m3 [expr {$x - 0.15}] [cmfb_y 1 $d1] [expr {$x + 0.15}] [cmfb_y 1 $d2]
    }
    foreach s {1 -1} {
        cmfb_via v3 $s $xline(vdd) 8.5
        cmfb_via v3 $s $xline(vocm) 4.6
    }

    # capacitors: sense pair next to the switches, refresh pair outside, both about the axis
    dev XCSP cap_cmim 18.0 [cmfb_y 1 0.95] w 8.11 l 8.11
    dev XCSN cap_cmim 18.0 [cmfb_y -1 10.26] w 8.11 l 8.11
    dev XCRP cap_cmim 27.9 [cmfb_y 1 0.95] w 5.7 l 5.7
    dev XCRN cap_cmim 27.9 [cmfb_y -1 7.85] w 5.7 l 5.7

    # bottom plates: sense nodes at the left edge, rtop nodes from above and below
    foreach s {1 -1} {
        cmfb_via v4 $s 17.7 6.3
        cmfb_rect m5 $s 17.55 6.15 18.0 6.45
        cmfb_via v4 $s 28.6 10.7
        cmfb_rect m5 $s 28.45 7.85 28.75 10.85
    }

    # top plates: vcmfb joins the sense pair and rbot the refresh pair across the axis gap
    cmfb_rect m6 1 18.8 -2.0 20.44 2.0
    cmfb_rect m5 1 18.7 -0.31 19.93 0.31
    cmfb_rect via5 1 19.31 -0.31 19.93 0.31
    cmfb_via v4 1 18.95 0

    cmfb_rect m6 1 28.7 -2.0 30.34 2.0
    cmfb_rect m5 1 28.75 -0.31 29.83 0.31
    cmfb_rect via5 1 29.21 -0.31 29.83 0.31
    cmfb_stack 3 5 1 28.9 0

    # rbot passes under the vcmfb drop on metal3, then to the middle row on metal4
    cmfb_rect m3 1 16.35 -0.15 28.9 0.15
    cmfb_rect m3 1 16.35 -0.15 16.65 0.6
    cmfb_via v3 1 16.5 0.6

    # pins on the left edge
    cmfb_pin pins vdd m2 0 [cmfb_y 1 9.75] 1.35 [cmfb_y 1 11.25]
    cmfb_via v2 1 $xline(vdd) 10.65

    cmfb_edge_pin pins outp 1 7.55 8.05
    cmfb_stack 2 4 1 0.5 7.8
    cmfb_edge_pin pins outn -1 7.55 8.05
    cmfb_stack 2 4 -1 0.5 7.8
    cmfb_edge_pin pins vcmfb 1 -0.25 0.25
    cmfb_stack 2 4 1 0.5 0
    cmfb_edge_pin pins vbf 1 -1.75 -1.25
    cmfb_stack 2 4 1 0.5 -1.5

    cmfb_edge_pin pins vocm 1 5.8 6.3
    cmfb_rect m2 1 0.8 5.9 1.95 6.2
    cmfb_via v2 1 $xline(vocm) 6.05

    cmfb_edge_pin pins p1 1 4.3 4.8
    cmfb_rect m2 1 0.8 4.4 3.75 4.7
    cmfb_via v2 1 $xline(p1) 4.55

    cmfb_edge_pin pins hold 1 2.8 3.3

    cmfb_edge_pin pins az2 1 1.25 1.75
    cmfb_rect m2 1 0.8 1.45 2.55 1.75
    cmfb_via v2 1 $xline(az2) 1.6

    cmfb_edge_pin pins az2_b 1 -3.65 -3.15
    cmfb_rect m2 1 0.8 -3.55 3.15 -3.25
    cmfb_via v2 1 $xline(az2_b) -3.4

    cmfb_edge_pin pins vss 1 -6.15 -4.65
    cmfb_rect m2 1 0.8 -5.55 6.35 -5.25
    cmfb_via v1 1 $xtie(left) -5.4

    # phase pins only the drive block uses, on the top edge
    foreach net {p2 p1_b p2_b} {
        set x $xline($net)
        cmfb_pin pins $net m3 [expr {$x - 0.15}] [cmfb_y 1 10.75] [expr {$x + 0.15}] [cmfb_y 1 11.25]
    }

    return $pins
}
