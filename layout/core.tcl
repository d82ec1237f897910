# The core: array on the left, cmfb and amp stacked on the right, and one channel between them
# that carries every net shared by two blocks, a Metal3 track a net with Metal2 stubs to the pins.
# Run from build/layout: writes core.gds, or CELL.gds for the cell that the environment names.

set here [file dirname [file normalize [info script]]]
source $here/common.tcl
source $here/amp.tcl
source $here/cmfb.tcl
source $here/array.tcl

# pins of a block dict moved by (dx, dy)
proc moved {pins dx dy} {
    set out [dict create]
    dict for {net rects} $pins {
        set list {}
        foreach r $rects {
            lassign $r layer x1 y1 x2 y2
            lappend list [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
        dict set out $net $list
    }
    return $out
}

# every Metal2 pin of net that touches the vertical line x
proc edge_pins {pins net x} {
    set found {}
    if {![dict exists $pins $net]} { return {} }
    foreach r [dict get $pins $net] {
        lassign $r layer x1 y1 x2 y2
        if {$layer eq "m2" && (abs($x1 - $x) < 0.001 || abs($x2 - $x) < 0.001)} { lappend found $r }
    }
    return $found
}

# one Metal3 track a net at x, with a Metal2 stub from every pin on either channel edge
proc channel {left right x0 x1 tracks} {
    set spans [dict create]
    foreach {net x width} $tracks {
        set ys {}
        foreach {pins edge} [list $left $x0 $right $x1] {
            foreach r [edge_pins $pins $net $edge] {
                lassign $r layer px1 py1 px2 py2
                set h [expr {min($py2 - $py1, $width)}]
                set yc [expr {($py1 + $py2) / 2.0}]
                set ya [expr {$yc - $h / 2.0}]
                set yb [expr {$yc + $h / 2.0}]
                if {$edge == $x0} {
                    rect m2 $x0 $ya [expr {$x + $width / 2.0}] $yb
                } else {
                    rect m2 [expr {$x - $width / 2.0}] $ya $x1 $yb
                }
                rect m3 [expr {$x - $width / 2.0}] $ya [expr {$x + $width / 2.0}] $yb
                rect v2 [expr {$x - $width / 2.0 + 0.05}] [expr {$ya + 0.05}] [expr {$x + $width / 2.0 - 0.05}] [expr {$yb - 0.05}]
                lappend ys $ya $yb
            }
        }
        if {[llength $ys] < 2} { error "channel: net $net has no pin on either edge" }
        set span [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
        rect m3 [expr {$x - $width / 2.0}] [lindex $span 0] [expr {$x + $width / 2.0}] [lindex $span 1]
        dict set spans $net $span
    }
    return $spans
}

# a port of the core on a block's pin: the same metal in the top cell, labelled
proc port_on {pins net} {
    lassign [lindex [dict get $pins $net] 0] layer x1 y1 x2 y2
    pin $net $layer $x1 $y1 $x2 $y2
}

# width and height of a drawn cell
proc size_of {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# both pin dicts of one side as one
proc joined {a b} {
    set out $a
    dict for {net rects} $b { dict lappend out $net {*}$rects }
    return $out
}

# blocks
set array_pins [draw_array]
set amp_pins [draw_amp]
set cmfb_pins [draw_cmfb]
dict set array_pins p1 [dict get $array_pins bs]
dict unset array_pins bs

# placement: cmfb under the amp, both one channel to the right of the array
set array_w [lindex [size_of array] 0]
set cmfb_h [lindex [size_of cmfb] 1]
set amp_y [expr {$cmfb_h + 2.0}]

# tracks from left to right: net, width, gap before it
# Pins facing each other at the same height need the left pin's track to the left of the right
# pin's (vdd, vocm, vss, outn, az2_b; az2 before vbf). sump and sumn sit last, 1.5 um from their
# neighbours and away from the outputs.
set order {
    vdd 2.0 0.6  vocm 0.4 0.6  vss 2.0 0.6  outp 0.4 0.6  outn 0.4 0.6  az2_b 0.4 0.6
    az2 0.4 0.6  p1 0.4 0.6  hold 0.4 0.6  vbf 0.4 0.6  vcmfb 0.4 0.6  sump 0.4 1.5  sumn 0.4 1.5
}
set x $array_w
set tracks {}
foreach {net width gap} $order {
    set x [expr {$x + $gap + $width / 2.0}]
    lappend tracks $net $x $width
    set x [expr {$x + $width / 2.0}]
}
set channel_x1 [expr {$x + 1.5}]

load core
box 0 0 0 0
getcell array
box $channel_x1 0 $channel_x1 0
getcell cmfb
box $channel_x1 $amp_y $channel_x1 $amp_y
getcell amp

set left $array_pins
set right [joined [moved $cmfb_pins $channel_x1 0] [moved $amp_pins $channel_x1 $amp_y]]
set spans [channel $left $right $array_w $channel_x1 $tracks]

# ports of the core
foreach {net x width} $tracks {
    if {$net in {sump sumn vbf vcmfb}} { continue }
    lassign [dict get $spans $net] y1 y2
    set y [expr {round(($y1 + $y2) * 100) / 200.0}]
    pin $net m3 [expr {$x - $width / 2.0}] [expr {$y - 0.5}] [expr {$x + $width / 2.0}] [expr {$y + 0.5}]
}
foreach net {vref vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 vin8 pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8
             pa0_b pa1_b pa2_b pa3_b pa4_b pa5_b pa6_b pa7_b pa8_b rb rb_b sh sh_b bt bx} {
    port_on $left $net
}
foreach net {az1 az1_b vbp p1_b p2 p2_b} { port_on $right $net }

# one cell a run: a second gds write in the same session loses the rppd's pSD
set cell [expr {[info exists ::env(CELL)] ? $::env(CELL) : "core"}]
load $cell
gds write $cell.gds
quit -noprompt
