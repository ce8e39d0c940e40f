# Layout primitives

# Every coordinate is in um, relative to the origin set by draw::origin, and snapped to the
# 5 nm grid, so the scripts never depend on Magic's current units.
namespace eval draw {
    variable ox 0.0
    variable oy 0.0
}

# Set the origin of the following shapes
proc draw::origin {x y} {
    variable ox
    variable oy
    set ox $x
    set oy $y
}

# Snap a coordinate to the 5 nm grid
proc draw::grid {value} {
    return [format "%.3f" [expr {round($value / 0.005) * 0.005}]]
}

# Set the box to a rectangle
proc draw::box_at {x1 y1 x2 y2} {
    variable ox
    variable oy
    box values [grid [expr {$ox + $x1}]]um [grid [expr {$oy + $y1}]]um \
        [grid [expr {$ox + $x2}]]um [grid [expr {$oy + $y2}]]um
}

# Paint a rectangle
proc draw::rect {layer x1 y1 x2 y2} {
    box_at $x1 $y1 $x2 $y2
    paint $layer
}

# Paint a horizontal line of the given width
proc draw::hline {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

# Paint a vertical line of the given width
proc draw::vline {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Place one 0.2 um via cut; a pad above zero adds a square of that size on both metals
proc draw::via {type x y {pad 0}} {
    if {$pad > 0} {
        set h [expr {$pad / 2.0}]
        foreach metal [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}} $type] {
            rect $metal [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        }
    }
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Place one kit device by its generator, centred at (cx, cy); return its bounding box in um
proc draw::device {type name cx cy args} {
    variable ox
    variable oy
    set saved [units]
    units microns
    set x [grid [expr {$ox + $cx}]]
    set y [grid [expr {$oy + $cy}]]
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name {*}$args

    # Move the instance onto the centre, whatever corner the generator put at the box
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    if {abs($dx) > 0.001} {
        if {$dx > 0} {move e [grid $dx]um} else {move w [grid [expr {-$dx}]]um}
    }
    if {abs($dy) > 0.001} {
        if {$dy > 0} {move n [grid $dy]um} else {move s [grid [expr {-$dy}]]um}
    }
    select cell $name
    set bbox [box values]
    select clear
    units {*}$saved
    return $bbox
}

# Label a port on a metal rectangle, numbered where an index is given
proc draw::pin {name layer x1 y1 x2 y2 {index ""}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index eq ""} {
        port make
    } else {
        port make $index
    }
}
