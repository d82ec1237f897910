# Shared procedures for drawing in Magic (coordinates in um).
units microns
snap internal
drc off

# a rectangle of one layer
proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# a via of type v1..v4 centred at (x, y) with both metal pads, 0.3 um square
# (cut 0.19 um, pads 0.05 um around it on both metals)
array set ::viamet {v1 {m1 m2} v2 {m2 m3} v3 {m3 m4} v4 {m4 m5}}
proc via {type x y {n 1}} {
    lassign $::viamet($type) lo hi
    set h [expr {0.15 + 0.24 * ($n - 1) / 2.0}]
    rect $lo [expr {$x - 0.15}] [expr {$y - $h}] [expr {$x + 0.15}] [expr {$y + $h}]
    rect $hi [expr {$x - 0.15}] [expr {$y - $h}] [expr {$x + 0.15}] [expr {$y + $h}]
    rect $type [expr {$x - 0.1}] [expr {$y - $h + 0.05}] [expr {$x + 0.1}] [expr {$y + $h - 0.05}]
}

# a stack of vias from metal a to metal b (1..5) at (x, y)
# (intermediate pads 0.4 um square for the minimum metal area)
proc stack {a b x y} {
    for {set m $a} {$m < $b} {incr m} {
        via v$m $x $y
        if {$m > $a} { rect m$m [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
    }
}

# a device from the kit's generator with its lower-left corner at (x, y); returns its bounding box
proc dev {name type x y args} {
    box $x $y $x $y
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    set b [box values]
    select clear
    return $b
}

# a port: metal rectangle with a label made into a port
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box $x1 $y1 $x2 $y2
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}
