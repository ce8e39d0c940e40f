# pb_output layout

source [file join [file dirname [info script]] primitives.tcl]

# Floor plan: Cc on the left with its lower left corner at the origin, the devices in a
# column on its right; the source on top, the driver below it, the Rc stack at the bottom
set right 83.0
set pad 0.4
set line 0.3

set cc_x 24.1
set cc_y 24.1
set cc_edge 48.2

set ms_x 66.0
set ms_y 44.0
set md_x 60.0
set md_y 34.0
set rc_y 12.0
set rc_xs {57.0 64.0 71.0}

# Track heights of the buses
set out_y 41.5
set vso_y 46.5
set vbp_y [expr {$ms_y + 0.72}]
set vrc_y [expr {$rc_y + 1.72}]
set drain_y [expr {$rc_y - 3.0}]
set link_y [expr {$rc_y + 3.2}]
set cm_y 6.0
set in_x 52.5

file mkdir build
cellname create pb_output
load pb_output -silent
units microns
draw::origin 0 0

# Place the devices
puts "pb_output: placing Cc, the source, the driver and the Rc stack"
draw::device cap_cmim xcc $cc_x $cc_y w 47 l 47 wmax 50 lmax 50
draw::device sg13_lv_pmos xms $ms_x $ms_y w 1 l 2.5 nf 10 m 1 guard 1
draw::device sg13_lv_nmos xmd $md_x $md_y w 3 l 10 nf 1 m 1 guard 1
foreach name {xmrc1 xmrc2 xmrc3} x $rc_xs {
    draw::device sg13_lv_nmos $name $x $rc_y w 3 l 2 nf 2 m 1 guard 1
}
units microns

# Tie the source's ten gates to the vbp track
puts "pb_output: routing the source"
for {set k 0} {$k < 10} {incr k} {
    draw::via via2 [expr {$ms_x - 12.96 + 2.88 * $k}] $vbp_y
}
draw::hline m3 [expr {$ms_x - 12.96}] [expr {$right - 0.15}] $vbp_y $line

# Drop the six drain strips onto the out bus and lift the five source strips to the vso bus
for {set k 0} {$k <= 10} {incr k} {
    set x [expr {$ms_x - 14.4 + 2.88 * $k}]
    draw::via via2 $x $ms_y
    if {$k % 2 == 0} {
        draw::vline m3 $x $out_y $ms_y $line
    } else {
        draw::via via3 $x $ms_y $pad
        draw::vline m4 $x $ms_y $vso_y $line
    }
}
draw::hline m4 [expr {$ms_x - 11.52}] [expr {$right - 0.15}] $vso_y $line

# Take the out bus to the bottom plate through a Metal5 tab clear of the MIM edge
draw::hline m3 49.8 [expr {$right - 0.15}] $out_y $line
draw::rect m5 47.0 [expr {$out_y - 0.5}] 50.3 [expr {$out_y + 0.5}]
draw::via via3 49.8 $out_y $pad
draw::via via4 49.8 $out_y $pad

# Join the driver's drain to the out bus and its source to the vssf track
puts "pb_output: routing the driver"
set md_drain [expr {$md_x - 5.19}]
set md_source [expr {$md_x + 5.19}]
draw::via via2 $md_drain $md_y
draw::vline m3 $md_drain $md_y $out_y $line
draw::via via2 $md_source $md_y
draw::hline m3 $md_source [expr {$right - 0.15}] $md_y $line

# Feed the driver's gate from the in line on the left
set md_gate_y [expr {$md_y - 1.72}]
draw::via via2 [expr {$md_x - 3.0}] $md_gate_y
draw::hline m3 $in_x [expr {$md_x - 3.0}] $md_gate_y $line
draw::vline m3 $in_x 0.15 $md_gate_y $line

# Wire each Rc device: gates to vrc, the two outer strips joined below, the middle strip lifted to Metal4
puts "pb_output: routing the Rc stack"
foreach x $rc_xs {
    draw::via via2 [expr {$x - 1.19}] $vrc_y
    draw::via via2 [expr {$x + 1.19}] $vrc_y
    foreach side {-1 1} {
        set strip [expr {$x + 2.38 * $side}]
        draw::via via2 $strip $rc_y
        draw::vline m3 $strip $drain_y $rc_y $line
    }
    draw::hline m3 [expr {$x - 2.38}] [expr {$x + 2.38}] $drain_y $line
    draw::via via2 $x $rc_y
    draw::via via3 $x $rc_y $pad
}
draw::hline m3 [expr {[lindex $rc_xs 0] - 1.19}] [expr {$right - 0.15}] $vrc_y $line

# Join in to the first device's outer strips
draw::hline m3 $in_x [expr {[lindex $rc_xs 0] - 2.38}] $drain_y $line

# Chain rc1 and rc2 over the top on Metal4
foreach from [lrange $rc_xs 0 1] to [lrange $rc_xs 1 2] {
    set strip [expr {$to - 2.38}]
    draw::vline m4 $from $rc_y $link_y $line
    draw::hline m4 $from $strip $link_y $line
    draw::vline m4 $strip $rc_y $link_y $line
    draw::via via3 $strip $rc_y $pad
}

# Take cm from the last device to the top plate: Metal4, a Metal5 island, TopVia1, TopMetal1
set rc_last [lindex $rc_xs end]
draw::vline m4 $rc_last $cm_y $rc_y $line
draw::hline m4 51.1 $rc_last $cm_y $line
draw::rect m5 49.4 [expr {$cm_y - 0.9}] 51.6 [expr {$cm_y + 0.9}]
draw::via via4 51.1 $cm_y $pad
draw::rect via5 49.64 [expr {$cm_y - 0.31}] 50.26 [expr {$cm_y + 0.31}]
draw::rect m6 45.0 [expr {$cm_y - 1.0}] 50.8 [expr {$cm_y + 1.0}]

# Strap the NMOS guard rings together on Metal1
puts "pb_output: strapping the substrate ties"
# The strap ends inside each ring side, since a sliver past its inner edge is a Metal1 notch
draw::rect m1 63.6 [expr {$rc_y + 2.05}] 64.4 [expr {$md_y - 2.05}]
foreach left [lrange $rc_xs 0 1] {
    draw::rect m1 [expr {$left + 2.9}] [expr {$rc_y - 0.2}] [expr {$left + 4.1}] [expr {$rc_y + 0.2}]
}

# Label the ports: in and vss on the bottom edge, vdd on the top edge, the rest on the right edge
puts "pb_output: labelling the ports"
draw::pin in m3 [expr {$in_x - 0.15}] 0.0 [expr {$in_x + 0.15}] 0.6
draw::pin vss m1 63.6 0.0 64.4 [expr {$rc_y - 2.05}]
draw::pin vdd m1 [expr {$ms_x - 0.5}] [expr {$ms_y + 1.1}] [expr {$ms_x + 0.5}] $cc_edge
draw::pin out m3 [expr {$right - 0.6}] [expr {$out_y - 0.15}] $right [expr {$out_y + 0.15}]
draw::pin vbp m3 [expr {$right - 0.6}] [expr {$vbp_y - 0.15}] $right [expr {$vbp_y + 0.15}]
draw::pin vrc m3 [expr {$right - 0.6}] [expr {$vrc_y - 0.15}] $right [expr {$vrc_y + 0.15}]
draw::pin vso m4 [expr {$right - 0.6}] [expr {$vso_y - 0.15}] $right [expr {$vso_y + 0.15}]
draw::pin vssf m3 [expr {$right - 0.6}] [expr {$md_y - 0.15}] $right [expr {$md_y + 0.15}]

# Write the layout
select top cell
puts "pb_output: bounding box [box values] um"
gds write build/pb_output.gds
quit -noprompt
