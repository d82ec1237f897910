proc amp_axis {} { return 29.0 }

# x of the az1 riser at the block edge. The TopMetal1 plates of the gate
# capacitors couple into control lines up to 8 um away, so keep it far from them.
proc amp_az1x {} { return 1.15 }

# snap to the 5 nm grid
proc amp_g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc amp_mx {s x} {
    if {$s eq "n"} { return [expr {2.0 * [amp_axis] - $x}] }
    return $x
}

proc amp_rect {s layer x1 y1 x2 y2} {
    set a [amp_mx $s $x1]
    set b [amp_mx $s $x2]
    if {$a > $b} { lassign [list $b $a] a b }
    rect $layer [amp_g $a] [amp_g $y1] [amp_g $b] [amp_g $y2]
}

proc amp_via {s type x y} {
    via $type [amp_g [amp_mx $s $x]] [amp_g $y]
}

# via stack from metal a to metal b with minimum-area pads on the inner metals
proc amp_stack {s a b x y} {
    stack $a $b [amp_g [amp_mx $s $x]] [amp_g $y]
}

# device width from the generator's finger pitch
proc amp_devwidth {type l nf} {
    set w [expr {$nf * ($l + 0.38) + 0.30}]
    if {[string match *pmos $type]} { set w [expr {$w + 0.62}] }
    return $w
}

# MOS of half s at its unmirrored lower-left corner, gate bar on the top (t)
# or the bottom (b); the generator's w is the width of one finger
proc amp_mos {s name type x y w l nf side} {
    set width [amp_devwidth $type $l $nf]
    set xl [expr {$s eq "n" ? 2.0 * [amp_axis] - $x - $width : $x}]
    if {$side eq "t"} { set c {botc 0} } else { set c {topc 0} }
    set b [dev $name $type [amp_g $xl] [amp_g $y] w $w l $l nf $nf {*}$c \
        viasrc 0 viadrn 0 viagate 0 conn_gates 1]
    set bw [expr {[lindex $b 2] - [lindex $b 0]}]
    if {abs($bw - $width) > 0.003} { error "amp_mos $name: width $bw, expected $width" }
    return $b
}

# x centre of strip k of a device placed at x (unmirrored frame)
proc amp_strip {type x l k} {
    set off [expr {[string match *pmos $type] ? 0.46 : 0.15}]
    return [expr {$x + $off + $k * ($l + 0.38)}]
}

# via1 pads on the listed strips at height y and an M2 track joining them
proc amp_track {s type x l strips y} {
    set xs {}
    foreach k $strips {
        set sx [amp_strip $type $x $l $k]
        amp_via $s v1 $sx $y
        lappend xs $sx
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    amp_rect $s m2 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
}

# 0.4 um Metal2 square for the minimum area where a via1 pad stands alone
proc amp_pad2 {s x y} {
    amp_rect $s m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# gate via: M1 jog from the gate bar (y1..y2) to a via1 pad at height y
proc amp_gatevia {s x y1 y2 y} {
    amp_rect $s m1 [expr {$x - 0.15}] [expr {min($y1, $y - 0.15)}] \
        [expr {$x + 0.15}] [expr {max($y2, $y + 0.15)}]
    amp_via $s v1 $x $y
}

# n-well tie: nsc row on nsd with its metal1
proc amp_ntap {s x1 y1 x2 y2} {
    amp_rect $s nsc $x1 $y1 $x2 $y2
    amp_rect $s nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    amp_rect $s m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
}

# substrate tie: psc row on psd with its metal1
proc amp_ptap {s x1 y1 x2 y2} {
    amp_rect $s psc $x1 $y1 $x2 $y2
    amp_rect $s psd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    if {$x2 - $x1 >= $y2 - $y1} {
        amp_rect $s m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
    } else {
        amp_rect $s m1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    }
}

# MIM top plate down to metal4: TopMetal1 tab from the plate edge, TopVia1 on
# a Metal5 island, Via4 beside it; xv is the Via4 position
proc amp_topplate {s xv yc yplate} {
    amp_rect $s m5 [expr {$xv - 0.5}] [expr {$yc - 0.5}] [expr {$xv + 1.5}] [expr {$yc + 0.5}]
    amp_rect $s via5 [expr {$xv + 0.69}] [expr {$yc - 0.31}] [expr {$xv + 1.31}] [expr {$yc + 0.31}]
    if {$yplate > $yc} {
        amp_rect $s m6 [expr {$xv + 0.18}] [expr {$yc - 0.63}] [expr {$xv + 1.82}] $yplate
    } else {
        amp_rect $s m6 [expr {$xv + 0.18}] $yplate [expr {$xv + 1.82}] [expr {$yc + 0.63}]
    }
    amp_via $s v4 $xv $yc
    amp_rect $s m4 [expr {$xv - 0.2}] [expr {$yc - 0.2}] [expr {$xv + 0.2}] [expr {$yc + 0.2}]
    amp_via $s v3 $xv $yc
}

# autozero switch pair (NMOS below, PMOS above) of width w with the out terminal
# on the left pad and the gate terminal on the right pad, both at height ym.
# Returns the heights of the NMOS and PMOS gate pads.
proc amp_swpair {s nn np xs ym w} {
    set ys [expr {$ym + 0.01}]
    set yn [expr {$ys - 0.7 - $w}]
    set top [expr {$ys + $w + 0.24}]
    amp_mos $s $np sg13_lv_pmos $xs $ys $w 0.13 1 t
    amp_mos $s $nn sg13_lv_nmos [expr {$xs + 0.31}] $yn $w 0.13 1 b

    # strip columns and pads
    amp_rect $s m1 [expr {$xs + 0.33}] [expr {$yn + 0.44}] [expr {$xs + 0.59}] $top
    amp_rect $s m1 [expr {$xs + 0.84}] [expr {$yn + 0.44}] [expr {$xs + 1.10}] $top
    amp_rect $s m1 [expr {$xs - 0.24}] [expr {$ym - 0.15}] [expr {$xs + 0.59}] [expr {$ym + 0.15}]
    amp_rect $s m1 [expr {$xs + 0.84}] [expr {$ym - 0.15}] [expr {$xs + 1.67}] [expr {$ym + 0.15}]
    amp_via $s v1 [expr {$xs - 0.09}] $ym
    amp_via $s v1 [expr {$xs + 1.52}] $ym

    # gate pads: PMOS above, NMOS below
    set yp [expr {$top + 0.69}]
    set yq [expr {$yn - 0.25}]
    amp_gatevia $s [expr {$xs + 0.715}] [expr {$top + 0.21}] [expr {$top + 0.37}] $yp
    amp_gatevia $s [expr {$xs + 0.715}] [expr {$yn + 0.07}] [expr {$yn + 0.23}] $yq

    # PMOS switch well
    amp_rect $s nwell $xs $ys [expr {$xs + 1.43}] [expr {$top + 0.38}]
    return [list $yq $yp]
}

# single NMOS switch of width w, gate bar below (side b) or above (side t);
# pads left and right at the strip end away from the bar, gate pad beyond the bar
proc amp_swn {s name x y side {w 0.3}} {
    amp_mos $s $name sg13_lv_nmos $x $y $w 0.13 1 $side
    if {$side eq "b"} {
        set y1 [expr {$y + $w + 0.14}]
        set bar [list [expr {$y + 0.07}] [expr {$y + 0.23}]]
        set yg [expr {$y - 0.25}]
    } else {
        set y1 [expr {$y + 0.25}]
        set bar [list [expr {$y + $w + 0.32}] [expr {$y + $w + 0.48}]]
        set yg [expr {$y + $w + 0.80}]
    }
    set yc [expr {$y1 + 0.08}]
    amp_rect $s m1 [expr {$x - 0.55}] $y1 [expr {$x + 0.28}] [expr {$y1 + 0.16}]
    amp_rect $s m1 [expr {$x + 0.53}] $y1 [expr {$x + 1.36}] [expr {$y1 + 0.16}]
    amp_via $s v1 [expr {$x - 0.40}] $yc
    amp_via $s v1 [expr {$x + 1.21}] $yc
    amp_gatevia $s [expr {$x + 0.405}] {*}$bar $yg
    return $yg
}

# length (um) of the opposite-out stub beside each gate strap, which balances
# the gate's coupling to its own out inside the top device; Metal2 at 0.21 um
# from the strap extracts about 0.235 fF per um, and the riser and via add
# 0.05 to 0.08 fF
proc amp_stub {gate} {
    return [dict get {pgate 4.77 ngate 6.00} $gate]
}

# one half of the core, s = p for the left half that drives outp
proc amp_half {s} {
    set X [amp_axis]
    if {$s eq "p"} { set u P } else { set u N }

    # coupling capacitors
    dev CCP$u cap_cmim [amp_g [expr {$s eq "p" ? $X - 22.96 : $X + 1.0}]] 41.3 w 20.76 l 20.76
    dev CCN$u cap_cmim [amp_g [expr {$s eq "p" ? $X - 19.08 : $X + 1.0}]] 5.0 w 16.88 l 16.88

    # PMOS row: dummy, MPB and MPT in the ptail well, MDP in its own vdd well
    set yP 34.3
    amp_mos $s MPT$u sg13_lv_pmos 16.54 $yP 4 1 8 t
    amp_mos $s MPB$u sg13_lv_pmos 12.76 $yP 4 1 2 t
    amp_mos $s DP$u sg13_lv_pmos 10.36 $yP 4 1 1 t
    amp_mos $s MDP$u sg13_lv_pmos 5.50 $yP 4 0.13 4 t
    amp_rect $s nwell 10.36 33.1 $X 38.92
    amp_rect $s nwell 5.50 33.1 8.46 38.92
    amp_ntap $s 10.70 33.45 $X 33.75
    amp_ntap $s 5.85 33.45 8.10 33.75

    # ptail: MPB centre strip and the tied dummy down to the tap
    amp_rect $s m1 14.47 33.70 14.73 34.70
    foreach sx {10.82 12.20} {
        amp_rect $s m1 [expr {$sx - 0.13}] 33.70 [expr {$sx + 0.13}] 34.70
        amp_rect $s m1 [expr {$sx - 0.13}] 38.50 [expr {$sx + 0.13}] 38.91
    }

    # PMOS tracks: out (35.05), pmid (35.80)
    amp_track $s sg13_lv_pmos 16.54 1 {1 3 5 7} 35.05
    amp_track $s sg13_lv_pmos 5.50 0.13 {0 1 2 3 4} 35.05
    amp_rect $s m2 13.07 35.65 28.19 35.95
    amp_track $s sg13_lv_pmos 12.76 1 {0 2} 35.80
    amp_track $s sg13_lv_pmos 16.54 1 {0 2 4 6 8} 35.80

    # PMOS gate strap above the row
    set yg 39.23
    foreach gx {19.07 23.21 27.35 13.91 6.98} {
        amp_gatevia $s $gx 38.75 38.91 $yg
    }
    amp_rect $s m2 4.87 [expr {$yg - 0.15}] 27.50 [expr {$yg + 0.15}]

    # CCP top plate to the strap
    amp_topplate $s 21.83 40.5 42.3
    amp_rect $s m3 21.68 $yg 21.98 40.5
    amp_via $s v2 21.83 $yg

    # pgate stub on the opposite out, up from the MDP riser
    amp_rect $s m3 6.85 35.05 7.15 39.74
    amp_via $s v2 7.00 39.74
    amp_rect $s m2 6.85 39.59 [expr {6.85 + [amp_stub pgate]}] 39.89

    # autozero switches of the PMOS gate, well joined to MDP's
    lassign [amp_swpair $s SA${u}N SA${u}P 3.50 $yg 1.2] yaz yazb
    amp_rect $s nwell 3.50 39.24 8.46 40.16
    amp_rect $s nwell 5.50 38.80 8.46 39.30

    # NMOS row: dummy, MNB, MNT, MDN at the centre
    set yN 25.0
    amp_mos $s MDN$u sg13_lv_nmos 24.63 $yN 3.6 0.13 7 b
    amp_mos $s MNT$u sg13_lv_nmos 7.27 $yN 4 1 12 b
    amp_mos $s MNB$u sg13_lv_nmos 5.09 $yN 3 1 1 b
    amp_mos $s DN$u sg13_lv_nmos 2.91 $yN 4 1 1 b
    amp_ptap $s 3.00 29.95 $X 30.25
    foreach sx {3.06 4.44} {
        amp_rect $s m1 [expr {$sx - 0.13}] 25.07 [expr {$sx + 0.13}] 25.50
        amp_rect $s m1 [expr {$sx - 0.13}] 29.20 [expr {$sx + 0.13}] 30.00
    }

    # NMOS tracks: ntail (25.90), nmid (26.90), out (28.60)
    amp_track $s sg13_lv_nmos 5.09 1 {0} 25.90
    amp_rect $s m2 5.09 25.75 $X 26.05
    amp_track $s sg13_lv_nmos 5.09 1 {1} 26.90
    amp_track $s sg13_lv_nmos 7.27 1 {0 2 4 6 8 10 12} 26.90
    amp_rect $s m2 6.47 26.75 7.57 27.05
    amp_track $s sg13_lv_nmos 7.27 1 {1 3 5 7 9 11} 28.60
    amp_track $s sg13_lv_nmos 24.63 0.13 {0 1 2 3 4 5 6 7} 28.60

    # NMOS gate strap below the row
    set yh 24.75
    foreach gx {5.93 9.49 15.01 20.53 26.50} {
        amp_gatevia $s $gx 25.07 25.23 $yh
    }
    amp_rect $s m2 4.06 [expr {$yh - 0.15}] 26.65 [expr {$yh + 0.15}]

    # CCN top plate to the strap
    amp_topplate $s 15.01 23.88 22.0
    amp_rect $s m3 14.86 23.88 15.16 $yh
    amp_via $s v2 15.01 $yh

    # ngate stub on the opposite out, down from the MDN riser
    amp_rect $s m3 26.35 24.24 26.65 28.60
    amp_via $s v2 26.50 24.24
    amp_rect $s m2 [expr {26.65 - [amp_stub ngate]}] 24.09 26.65 24.39

    # vgn switch at the left end of the strap
    set yazg [amp_swn $s SG$u 3.00 22.40 b 1.2]
    amp_rect $s m2 4.06 23.67 4.36 [expr {$yh + 0.15}]

    # out bus, own out below; the lines cross at the axis
    amp_rect $s m2 0.0 30.90 [expr {$X - 0.8}] 31.40
    amp_rect $s m2 0.0 32.40 [expr {$X - 0.8}] 32.90
    foreach {sx y1 y2} {12.0 28.60 31.15  19.0 28.60 31.15  26.5 28.60 32.65
                        20.5 31.15 35.05  25.0 31.15 35.05  7.0 32.65 35.05} {
        amp_via $s v2 $sx $y1
        amp_via $s v2 $sx $y2
        amp_rect $s m3 [expr {$sx - 0.15}] $y1 [expr {$sx + 0.15}] $y2
    }

    # out of the autozero pair straight down to the bus
    amp_via $s v2 3.41 $yg
    amp_pad2 $s 3.41 $yg
    amp_via $s v2 3.41 31.15
    amp_rect $s m3 3.26 31.15 3.56 $yg

    # az1 to both switch gates and up to the top channel
    set xa [amp_az1x]
    amp_rect $s m2 [expr {$xa - 0.15}] [expr {$yaz - 0.15}] 4.365 [expr {$yaz + 0.15}]
    amp_via $s v2 $xa $yaz
    amp_rect $s m2 [expr {$xa - 0.15}] [expr {$yazg - 0.15}] 3.555 [expr {$yazg + 0.15}]
    amp_via $s v2 $xa $yazg
    amp_rect $s m3 [expr {$xa - 0.10}] $yazg [expr {$xa + 0.10}] 64.70
    amp_via $s v3 $xa 64.70

    # az1_b to the PMOS switch gate and up to the top channel
    amp_rect $s m2 2.30 [expr {$yazb - 0.15}] 4.365 [expr {$yazb + 0.15}]
    amp_via $s v2 2.45 $yazb
    amp_rect $s m3 2.35 40.47 2.55 65.30
    amp_via $s v3 2.45 65.30

    # vgn from the switch down to the bottom channel
    amp_via $s v2 2.60 23.82
    amp_pad2 $s 2.60 23.82
    amp_rect $s m3 2.45 2.15 2.75 23.82
    amp_via $s v3 2.60 2.15

    # vdd well tie of MDP out to the channel edge
    amp_via $s v1 6.00 33.60
    amp_rect $s m2 5.85 33.45 6.15 34.20
    amp_rect $s m2 0.0 33.90 6.15 34.20

    # bottom plates joined along the outer edge
    amp_rect $s m5 0.2 12.0 0.9 42.3
    amp_rect $s m5 0.2 41.5 6.5 42.3
    amp_rect $s m5 0.2 12.0 10.5 12.8
}

# port rectangle on metal, recorded in the pin dict
proc amp_pin {pinsvar name layer x1 y1 x2 y2} {
    upvar $pinsvar pins
    set r [list $layer [amp_g $x1] [amp_g $y1] [amp_g $x2] [amp_g $y2]]
    pin $name {*}$r
    dict lappend pins $name $r
}

# lower-left corner: summing-node switches and the channel pins below the rows
proc amp_corner {pinsvar} {
    upvar $pinsvar pins

    # SZN and SZP share their vss side
    amp_swn p SZN 5.80 6.80 b
    amp_swn p SZP 8.00 6.80 b
    amp_rect p m2 6.86 7.17 7.75 7.47
    amp_ptap p 5.40 8.10 9.20 8.40
    amp_via p v1 7.30 8.25
    amp_via p v2 7.30 8.25
    amp_via p v2 7.30 7.32
    foreach {x y} {5.40 7.32  9.21 7.32  7.30 8.25} { amp_pad2 p $x $y }
    amp_rect p m3 7.15 3.00 7.45 8.25
    amp_via p v3 7.30 3.00

    # az2 to both gates
    amp_rect p m2 0.0 6.40 8.555 6.70
    amp_pin pins az2 m2 0.0 6.35 1.0 6.75

    # sumn from the bottom run, sump from the arm of the link
    amp_via p v2 5.40 7.32
    amp_rect p m3 5.25 4.00 5.55 7.32
    amp_stack p 3 5 5.40 4.00
    amp_via p v2 9.21 7.32
    amp_rect p m3 9.06 7.32 9.36 12.40
    amp_stack p 3 5 9.21 12.40
    amp_stack p 2 5 0.55 4.05
    amp_pin pins sumn m2 0.0 3.90 1.0 4.30
    amp_stack p 2 5 0.55 12.40
    amp_pin pins sump m2 0.0 12.20 1.0 12.60

    # bias and control lines from the channel edge down to the bottom channel
    foreach {name x y} {vbf 4.70 7.95  vcmfb 4.00 9.35  hold 3.30 10.75} {
        amp_rect p m2 0.0 [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        amp_pin pins $name m2 0.0 [expr {$y - 0.2}] 1.0 [expr {$y + 0.2}]
        amp_via p v2 $x $y
    }
    amp_rect p m3 3.15 0.35 3.45 10.75
    amp_via p v3 3.30 0.35
    amp_rect p m3 3.85 1.55 4.15 9.35
    amp_via p v3 4.00 1.55
    amp_rect p m3 4.55 0.95 4.85 7.95
    amp_via p v3 4.70 0.95

    # vss: the bottom rail and the NMOS row tap
    amp_stack p 2 4 0.55 2.75
    amp_pin pins vss m2 0.0 1.40 1.0 2.90
    amp_rect p m1 0.30 29.95 3.05 30.25
    amp_rect p m1 0.30 29.25 0.80 30.25
    amp_via p v1 0.55 29.40
    amp_pin pins vss m2 0.0 28.20 1.0 29.70

    # out bus, vdd and the autozero controls
    amp_pin pins outp m2 0.0 30.90 1.0 31.40
    amp_pin pins outn m2 0.0 32.40 1.0 32.90
    amp_pin pins vdd m2 0.0 33.90 1.0 35.40
    amp_rect p m2 0.0 37.84 [amp_az1x] 38.14
    amp_via p v2 [amp_az1x] 37.99
    amp_pin pins az1 m2 0.0 37.79 1.0 38.19
    amp_rect p m2 0.0 40.32 2.45 40.62
    amp_via p v2 2.45 40.47
    amp_pin pins az1_b m2 0.0 40.27 1.0 40.67
}

# bias column right of the core: replica, bias branch, head, tail source
proc amp_bias {pinsvar} {
    upvar $pinsvar pins
    set nm sg13_lv_nmos
    set pm sg13_lv_pmos

    # tail source MF below the column
    amp_mos p MF $nm 56.50 6.00 4 2 6 b
    amp_ptap p 56.60 10.95 71.00 11.25
    amp_rect p m1 71.00 10.95 71.75 11.25
    foreach k {0 2 4 6} {
        set sx [amp_strip $nm 56.50 2 $k]
        amp_rect p m1 [expr {$sx - 0.13}] 10.20 [expr {$sx + 0.13}] 11.00
    }
    amp_track p $nm 56.50 2 {1 3 5} 8.60
    amp_rect p m2 58.10 8.45 59.03 8.75
    amp_via p v2 58.25 8.60
    amp_rect p m3 58.10 8.60 58.40 25.90
    amp_via p v2 58.25 25.90
    amp_rect p m2 52.90 25.75 58.40 26.05
    foreach gx {57.84 62.60 67.36} { amp_gatevia p $gx 6.07 6.23 5.75 }
    amp_rect p m2 57.69 5.60 67.51 5.90
    amp_via p v2 62.60 5.75
    amp_rect p m3 62.45 1.55 62.75 5.75
    amp_via p v3 62.60 1.55

    # row 1: MRF, MSS, MBD with their gates on vbf
    set y 14.50
    amp_mos p MRF $nm 59.00 $y 2.4 2 2 b
    amp_mos p MSS $nm 64.56 $y 2.4 2 1 b
    amp_mos p MBD $nm 67.74 $y 1.2 2 1 b
    amp_rect p m1 59.15 14.57 70.27 14.73
    amp_rect p m1 67.76 14.57 68.02 15.00
    amp_ptap p 59.10 17.90 71.00 18.20
    amp_rect p m1 71.00 17.90 71.75 18.20
    foreach sx {59.15 63.91 67.09} {
        amp_rect p m1 [expr {$sx - 0.13}] 17.00 [expr {$sx + 0.13}] 18.00
    }
    amp_rect p m1 70.14 15.90 70.40 18.00
    amp_track p $nm 59.00 2 {1} 16.20
    amp_rect p m2 61.38 16.05 70.05 16.35
    amp_via p v2 69.90 16.20
    amp_track p $nm 64.56 2 {0} 15.50
    amp_via p v2 64.71 15.50
    amp_gatevia p 69.08 14.57 14.73 14.25
    amp_rect p m2 68.93 14.10 71.05 14.40
    amp_via p v2 70.90 14.25

    # row 2: MRT and MRB, gates on rep_gate
    set y 20.50
    amp_mos p MRT $nm 59.00 $y 4 1 6 b
    amp_mos p MRB $nm 68.08 $y 1.5 1 1 b
    amp_rect p m1 59.15 20.57 69.61 20.73
    foreach sx {60.53 63.29 66.05} {
        amp_rect p m1 [expr {$sx - 0.13}] 20.57 [expr {$sx + 0.13}] 21.00
    }
    amp_track p $nm 59.00 1 {0 2 4 6} 23.00
    amp_rect p m2 67.28 22.85 68.38 23.15
    amp_track p $nm 68.08 1 {0} 21.50
    amp_rect p m2 68.08 21.35 68.38 23.15
    amp_track p $nm 59.00 1 {1 3 5} 24.20
    amp_track p $nm 68.08 1 {1} 21.50
    amp_rect p m2 69.46 21.35 70.05 21.65
    amp_via p v2 69.90 21.50
    amp_rect p m3 69.75 16.20 70.05 21.50

    # row 3: MSF and MRS, gates on rep_top
    set y 26.60
    amp_mos p MSF $nm 59.00 $y 2.8 1.4 2 b
    amp_mos p MRS $nm 63.36 $y 2.8 1.4 2 b
    amp_rect p m1 59.15 26.67 67.07 26.83
    amp_rect p m1 65.16 26.67 65.42 27.10
    amp_track p $nm 59.00 1.4 {1} 27.90
    amp_rect p m2 60.78 27.75 64.86 28.05
    amp_via p v2 64.71 27.90
    amp_rect p m3 64.56 2.15 64.86 27.90
    amp_via p v3 64.71 2.15
    amp_track p $nm 63.36 1.4 {0 2} 28.45
    amp_via p v2 65.70 28.45
    amp_via p v2 65.70 24.20
    amp_rect p m3 65.55 24.20 65.85 28.45
    amp_track p $nm 59.00 1.4 {0 2} 29.20
    amp_via p v2 62.00 29.20
    amp_gatevia p 60.04 26.67 26.83 26.35
    amp_rect p m2 59.31 26.20 60.19 26.50
    amp_via p v2 59.46 26.35

    # hold switches on the out bus
    amp_rect p m2 58.00 30.90 59.75 31.40
    amp_rect p m2 58.00 32.40 59.75 32.90
    amp_swn p SHN 60.00 30.82 t
    amp_swn p SHP 60.00 32.32 t
    amp_rect p m1 61.06 29.95 61.36 32.80
    amp_rect p m1 55.00 29.95 71.75 30.25
    amp_via p v1 71.60 30.10
    amp_via p v2 71.60 30.10
    foreach yy {31.92 33.42} {
        amp_rect p m2 58.65 [expr {$yy - 0.15}] 60.555 [expr {$yy + 0.15}]
        amp_via p v2 58.80 $yy
    }

    # vss column to the bottom rail
    foreach yy {11.10 18.05} {
        amp_via p v1 71.60 $yy
        amp_via p v2 71.60 $yy
    }
    amp_rect p m3 71.45 3.00 71.75 30.10
    foreach {x y} {71.60 11.10  64.71 15.50  71.60 18.05  71.60 30.10  61.21 31.15
                   61.21 32.65  63.25 33.57  59.46 37.50} { amp_pad2 p $x $y }
    amp_via p v3 71.60 3.00

    # head: XRH between pswitch and ptail
    dev XRH rppd 63.00 31.00 w 0.5 l 1.9 guard 0 bar 0
    amp_rect p m2 61.85 31.04 63.43 31.34
    amp_via p v2 62.00 31.19
    amp_via p v2 63.25 33.57
    amp_rect p m3 63.05 33.37 63.45 33.77
    amp_via p v3 63.25 33.57
    amp_stack p 1 4 46.50 33.60
    amp_rect p m4 46.35 33.45 63.45 33.75

    # PMOS: MRP and MBP on vbp, MS on hold, one vdd well
    amp_mos p MRP $pm 59.00 36.00 4 4 1 t
    amp_mos p MBP $pm 64.40 36.00 2 4 1 t
    amp_mos p MS $pm 59.00 42.00 4 0.5 2 t
    amp_rect p nwell 59.00 35.00 69.70 46.62
    amp_ntap p 59.35 35.35 69.35 35.65
    amp_ntap p 59.35 41.30 62.00 41.60
    amp_rect p m1 62.00 41.30 62.90 41.60
    amp_via p v1 62.60 41.45
    amp_via p v2 62.60 41.45
    amp_rect p m2 62.45 41.30 62.75 41.80
    amp_rect p m3 62.45 35.50 62.75 41.45
    amp_via p v2 62.60 35.50
    amp_via p v1 62.60 35.50
    amp_pad2 p 62.60 35.50
    amp_rect p m1 63.71 35.60 63.97 36.40
    amp_rect p m1 64.73 35.60 64.99 36.40
    foreach sx {59.46 61.22} {
        amp_rect p m1 [expr {$sx - 0.13}] 41.55 [expr {$sx + 0.13}] 42.40
    }
    amp_rect p m2 58.00 33.90 59.60 34.20
    amp_rect p m2 59.30 33.90 59.60 35.65
    amp_via p v1 59.45 35.50

    # rep_top from MRP down to the row 3 gates
    amp_track p $pm 59.00 4 {0} 37.50
    amp_via p v2 59.46 37.50
    amp_rect p m3 59.31 26.35 59.61 37.50

    # vbf from MBP down to row 1 and the bottom channel
    amp_track p $pm 64.40 4 {1} 37.00
    amp_rect p m2 69.09 36.85 71.05 37.15
    amp_via p v2 70.90 37.00
    amp_rect p m3 70.75 0.95 71.05 37.00
    amp_via p v3 70.90 0.95

    # pswitch from MSF up to MS
    amp_track p $pm 59.00 0.5 {1} 43.50
    amp_rect p m2 60.19 43.35 62.15 43.65
    amp_via p v2 62.00 43.50
    amp_rect p m3 61.85 29.20 62.15 43.50

    # vbp gates to the right edge
    amp_gatevia p 61.65 40.45 40.61 40.93
    amp_gatevia p 67.05 38.45 38.61 38.93
    amp_rect p m2 66.90 38.78 67.20 41.08
    amp_rect p m2 61.50 40.78 72.00 41.08
    amp_pin pins vbp m2 71.00 40.73 72.00 41.13

    # hold to MS, SHN, SHP
    amp_gatevia p 59.90 46.45 46.61 46.93
    amp_rect p m2 58.65 46.78 60.05 47.08
    amp_via p v2 58.80 46.93
    amp_rect p m3 58.65 0.35 58.95 46.93
    amp_via p v3 58.80 0.35
}

# lines across the block in the top and bottom channels
proc amp_channels {} {
    # az1 and az1_b pass above the gate capacitors, so they are drawn at minimum
    # width on the outer side of their tracks to keep the gate coupling low
    set xa [amp_az1x]
    amp_rect p m4 [expr {$xa - 0.15}] 64.65 [expr {2.0 * [amp_axis] - $xa + 0.15}] 64.85
    amp_rect p m4 2.30 65.25 55.70 65.45
    amp_rect p m4 3.15 0.20 58.95 0.50
    amp_rect p m4 4.55 0.80 71.05 1.10
    amp_rect p m4 3.85 1.40 62.75 1.70
    amp_rect p m4 2.45 2.00 64.86 2.30
    amp_rect p m4 0.35 2.60 71.75 3.40
    amp_rect p m5 0.20 3.60 57.80 4.40
    amp_rect p m5 57.10 3.60 57.80 12.80

    # vdd from the channel edge to the right well and the bias column
    amp_stack p 2 4 0.55 34.60
    amp_stack p 2 4 57.90 34.60
    amp_rect p m2 57.75 33.90 58.05 34.75
    amp_rect p m4 0.35 34.45 58.10 34.75

    # the two outs cross at the axis
    set X [amp_axis]
    amp_rect p m2 [expr {$X - 0.8}] 30.90 [expr {$X + 0.15}] 31.40
    amp_rect p m2 [expr {$X - 0.15}] 30.90 [expr {$X + 0.15}] 32.90
    amp_rect p m2 [expr {$X - 0.15}] 32.40 [expr {$X + 0.8}] 32.90
    amp_via p v2 [expr {$X - 0.95}] 32.65
    amp_via p v2 [expr {$X + 0.95}] 31.15
    amp_rect p m3 [expr {$X - 1.10}] 32.50 [expr {$X + 1.10}] 32.80
    amp_rect p m3 [expr {$X + 0.80}] 31.00 [expr {$X + 1.10}] 32.80
}

proc draw_amp {} {
    load amp
    set pins [dict create]
    amp_half p
    amp_half n
    amp_corner pins
    amp_bias pins
    amp_channels
    box 0 0 72.0 66.0
    property FIXED_BBOX [box values]
    return $pins
}
