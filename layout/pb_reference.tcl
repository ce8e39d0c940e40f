# pb_reference layout

source [file join [file dirname [info script]] primitives.tcl]

# Finger pitch and the substrate stripes, as in pb_input's NMOS rows
set pitch 11.0
set stripe_gap 2.3
set row_y 2.45

# Level of each active finger, left to right; each level has one finger in either half
set levels {1 2 3 4 4 3 2 1}
set count [llength $levels]
set width [expr {($count + 2) * $pitch}]

# Track offset of each net from the row centre
set track [dict create ibias_int 1.0 r1 0.5 r2 0.0 r3 -0.5 vssf -1.0]

file mkdir build
cellname create pb_reference
load pb_reference -silent
units microns
draw::origin 0 0

# Place a dummy at each end, its gate, source and drain tied up to the top stripe
puts "pb_reference: placing $count fingers and two dummies"
foreach position [list 0 [expr {$count + 1}]] {
    set xc [expr {($position + 0.5) * $pitch}]
    draw::device sg13_lv_nmos nmos_dummy$position $xc $row_y w 2.5 l 10 nf 1 m 1 \
        topc 1 botc 1 viasrc 0 viadrn 0 viagate 0
    draw::rect metal1 [expr {$xc - 5.32}] [expr {$row_y - 1.18}] [expr {$xc - 5.06}] [expr {$row_y + 1.67}]
    draw::rect metal1 [expr {$xc + 5.06}] [expr {$row_y - 1.18}] [expr {$xc + 5.32}] [expr {$row_y + 1.67}]
    draw::rect metal1 [expr {$xc - 5.32}] [expr {$row_y + 1.39}] [expr {$xc + 5.32}] [expr {$row_y + 1.67}]
    draw::rect metal1 [expr {$xc - 0.5}] [expr {$row_y + 1.39}] [expr {$xc + 0.5}] [expr {$row_y + $stripe_gap}]
}

# Place the active fingers; the right half is mirrored so each level sees both current directions
for {set p 0} {$p < $count} {incr p} {
    set level [lindex $levels $p]
    set xc [expr {($p + 1.5) * $pitch}]
    draw::device sg13_lv_nmos nmos_${p}_r$level $xc $row_y w 2.5 l 10 nf 1 m 1 \
        topc 1 botc 1 viasrc 0 viadrn 0 viagate 0

    # Drop drain and source onto their tracks
    set drain [expr {$level == 1 ? "ibias_int" : "r[expr {$level - 1}]"}]
    set source [expr {$level == 4 ? "vssf" : "r$level"}]
    set side [expr {$p < $count / 2 ? -1 : 1}]
    draw::via via1 [expr {$xc + $side * 5.19}] [expr {$row_y + [dict get $track $drain]}]
    draw::via via1 [expr {$xc - $side * 5.19}] [expr {$row_y + [dict get $track $source]}]

    # Take the upper gate contact down to the ibias_int track, which makes the diode
    draw::via via1 $xc [expr {$row_y + 1.53}]
    draw::rect metal2 [expr {$xc - 0.15}] [expr {$row_y + 0.87}] [expr {$xc + 0.15}] [expr {$row_y + 1.67}]
}

# Strap the gates on Metal1 at both ends of the fingers
set gate_x1 [expr {1.5 * $pitch - 4.98}]
set gate_x2 [expr {($count + 0.5) * $pitch + 4.98}]
foreach end {1 -1} {
    set y [expr {$row_y + $end * 1.53}]
    draw::rect metal1 $gate_x1 [expr {$y - 0.14}] $gate_x2 [expr {$y + 0.14}]
}

# Run ibias_int and vssf edge to edge so that units abut; the inner nodes stay inside the unit
foreach net {ibias_int vssf} {
    draw::hline metal2 0.13 [expr {$width - 0.13}] [expr {$row_y + [dict get $track $net]}] 0.26
}
foreach net {r1 r2 r3} {
    draw::hline metal2 [expr {$pitch + 0.21}] [expr {$width - $pitch - 0.21}] \
        [expr {$row_y + [dict get $track $net]}] 0.26
}

# Draw the substrate stripes on vss above and below the row, edge to edge
foreach y [list [expr {$row_y - $stripe_gap}] [expr {$row_y + $stripe_gap}]] {
    draw::rect psd 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    draw::rect psc 0.07 [expr {$y - 0.08}] [expr {$width - 0.07}] [expr {$y + 0.08}]
    draw::rect metal1 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
}

# Label the ports at the left edge
puts "pb_reference: labelling ports"
foreach net {ibias_int vssf} {
    set y [expr {$row_y + [dict get $track $net]}]
    draw::pin $net metal2 0 [expr {$y - 0.13}] 0.5 [expr {$y + 0.13}]
}
draw::pin vss metal1 0 [expr {$row_y - $stripe_gap - 0.15}] 0.5 [expr {$row_y - $stripe_gap + 0.15}]

select top cell
puts "pb_reference: bounding box [box values] um"
gds write build/pb_reference.gds
quit -noprompt
