# pb_cmfb layout

source [file join [file dirname [info script]] primitives.tcl]

# Floor plan, in um from the lower left corner. The six unit wells (12.32 x 12.1 um from the
# gencell with guard 1) stand in one row at a pitch of 14.12 um, so wells on different nets
# keep the 1.8 um of NW.b1. Order: dummy, MP, MRP, MRN, MN, dummy.
set unit_y 14.0
set x_dummy_left 6.16
set x_sensep 20.28
set x_replica_p 34.40
set x_replica_n 48.52
set x_sensen 62.64
set x_dummy_right 76.76
set right_edge 82.92

# Offsets of the unit's Metal2 strips from its centre, and of its well ring's lower side
set strip_x 5.19
set gate_y 5.22
set ring_y 5.55

# Horizontal tracks: vsrc rail above the row, gcc, vcm and the cascode sources below it
set rail_y [expr {$unit_y + 6.6}]
set gcc_y [expr {$unit_y - 6.4}]
set vcm_y [expr {$unit_y - 7.1}]
set drain_y [expr {$unit_y - 7.8}]

# Cascodes in one vsrc well below the row, centred between the replicas
set x_centre [expr {($x_replica_p + $x_replica_n) / 2.0}]
set x_cascode_p [expr {$x_centre - 4.0}]
set x_cascode_n [expr {$x_centre + 4.0}]
set cascode_y 3.6
set tap_y 5.2
set vbpc_y 1.6
set vcmfb_y 0.9

set line 0.32
set pad 0.32

file mkdir build
cellname create pb_cmfb
load pb_cmfb -silent
units microns
draw::origin 0 0

# Place the bulk-driven units and the dummies
puts "pb_cmfb: placing units"
set well_dummy_left [draw::device sg13_lv_pmos pDUM_L $x_dummy_left $unit_y w 10 l 10 nf 1 m 1 guard 1]
set well_sensep [draw::device sg13_lv_pmos pMP $x_sensep $unit_y w 10 l 10 nf 1 m 1 guard 1]
set well_replica_p [draw::device sg13_lv_pmos pMRP $x_replica_p $unit_y w 10 l 10 nf 1 m 1 guard 1]
set well_replica_n [draw::device sg13_lv_pmos pMRN $x_replica_n $unit_y w 10 l 10 nf 1 m 1 guard 1]
set well_sensen [draw::device sg13_lv_pmos pMN $x_sensen $unit_y w 10 l 10 nf 1 m 1 guard 1]
set well_dummy_right [draw::device sg13_lv_pmos pDUM_R $x_dummy_right $unit_y w 10 l 10 nf 1 m 1 guard 1]
units microns

# Place the cascodes
puts "pb_cmfb: placing cascodes"
draw::device sg13_lv_pmos pMCP $x_cascode_p $cascode_y w 1 l 2 nf 1 m 1 guard 0
draw::device sg13_lv_pmos pMCN $x_cascode_n $cascode_y w 1 l 2 nf 1 m 1 guard 0
units microns

# Draw the cascodes' tap strip, 0.36 um tall for one contact row, and their shared well
set tap_x1 [expr {$x_cascode_p - 1.3}]
set tap_x2 [expr {$x_cascode_n + 1.3}]
draw::rect nsd $tap_x1 [expr {$tap_y - 0.18}] $tap_x2 [expr {$tap_y + 0.18}]
draw::rect m1 [expr {$tap_x1 + 0.05}] [expr {$tap_y - 0.13}] [expr {$tap_x2 - 0.05}] [expr {$tap_y + 0.13}]
draw::rect nsc [expr {$tap_x1 + 0.1}] [expr {$tap_y - 0.08}] [expr {$tap_x2 - 0.1}] [expr {$tap_y + 0.08}]
set well_cascode [list [expr {$x_cascode_p - 1.65}] [expr {$cascode_y - 0.81}] \
                      [expr {$x_cascode_n + 1.65}] [expr {$tap_y + 0.18 + 0.31}]]
draw::rect nwell {*}$well_cascode

# Tie the dummies' drain, source and gate to their rings
puts "pb_cmfb: routing"
foreach x [list $x_dummy_left $x_dummy_right] {
    draw::rect m1 [expr {$x - 5.7}] [expr {$unit_y - 1}] [expr {$x - 5.2}] [expr {$unit_y + 1}]
    draw::rect m1 [expr {$x + 5.2}] [expr {$unit_y - 1}] [expr {$x + 5.7}] [expr {$unit_y + 1}]
    draw::rect m1 [expr {$x - 0.5}] [expr {$unit_y + 5.2}] [expr {$x + 0.5}] [expr {$unit_y + 5.6}]
}

# Run the vsrc rail above the row and drop it onto every source strip, mirrored about the centre
draw::rect m2 0 [expr {$rail_y - 0.3}] $right_edge [expr {$rail_y + 0.3}]
set sources [list [expr {$x_dummy_left + $strip_x}] [expr {$x_sensep + $strip_x}] \
                 [expr {$x_replica_p + $strip_x}] [expr {$x_replica_n - $strip_x}] \
                 [expr {$x_sensen - $strip_x}] [expr {$x_dummy_right - $strip_x}]]
foreach x $sources {
    draw::vline m3 $x $rail_y $unit_y $line
    draw::via via2 $x $rail_y $pad
    draw::via via2 $x $unit_y $pad
}

# Drop vsrc between the replicas' wells to the cascodes' tap
draw::vline m3 $x_centre $rail_y $tap_y $line
draw::via via2 $x_centre $rail_y $pad
draw::hline m2 [expr {$tap_x1 + 0.3}] [expr {$tap_x2 - 0.3}] $tap_y $line
draw::via via2 $x_centre $tap_y $pad
draw::via via1 [expr {$x_cascode_p - 0.5}] $tap_y $pad
draw::via via1 [expr {$x_centre - 1.5}] $tap_y $pad
draw::via via1 [expr {$x_centre + 1.5}] $tap_y $pad
draw::via via1 [expr {$x_cascode_n + 0.5}] $tap_y $pad

# Join each replica's drain strip to its upper gate strip
draw::rect m2 [expr {$x_replica_p - $strip_x - 0.1}] [expr {$unit_y + 4.85}] \
    [expr {$x_replica_p - 4.7}] [expr {$unit_y + 5.365}]
draw::rect m2 [expr {$x_replica_n + 4.7}] [expr {$unit_y + 4.85}] \
    [expr {$x_replica_n + $strip_x + 0.1}] [expr {$unit_y + 5.365}]

# Run gcc through both gate strips of every active unit down to its track, out to the left edge
foreach x [list $x_sensep $x_replica_p $x_replica_n $x_sensen] {
    draw::vline m3 $x [expr {$unit_y + $gate_y}] $gcc_y $line
    draw::via via2 $x [expr {$unit_y + $gate_y}] $pad
    draw::via via2 $x [expr {$unit_y - $gate_y}] $pad
    draw::via via2 $x $gcc_y $pad
}
draw::rect m2 0 [expr {$gcc_y - 0.16}] $x_sensen [expr {$gcc_y + 0.16}]

# Take the sense drains down and across to the cascode sources
set drain_p [expr {$x_sensep - $strip_x}]
set drain_n [expr {$x_sensen + $strip_x}]
set source_p [expr {$x_cascode_p - 1.19}]
set source_n [expr {$x_cascode_n + 1.19}]
foreach {drain source} [list $drain_p $source_p $drain_n $source_n] {
    draw::vline m3 $drain $unit_y $drain_y $line
    draw::via via2 $drain $unit_y $pad
    draw::via via2 $drain $drain_y $pad
    draw::hline m2 $drain $source $drain_y $line
    draw::via via2 $source $drain_y $pad
    draw::vline m3 $source $drain_y $cascode_y $line
    draw::via via2 $source $cascode_y $pad
}

# Tie the cascode gates to the vbpc track, which runs out to the left edge
foreach x [list $x_cascode_p $x_cascode_n] {
    draw::vline m3 $x [expr {$cascode_y - 0.72}] $vbpc_y $line
    draw::via via2 $x [expr {$cascode_y - 0.72}] $pad
    draw::via via2 $x $vbpc_y $pad
}
draw::rect m2 0 [expr {$vbpc_y - 0.16}] [expr {$x_cascode_n + 0.16}] [expr {$vbpc_y + 0.16}]

# Join the cascode drains on the vcmfb link, with the port stub at its middle
set drain_cp [expr {$x_cascode_p + 1.19}]
set drain_cn [expr {$x_cascode_n - 1.19}]
foreach x [list $drain_cp $drain_cn] {
    draw::vline m3 $x $cascode_y $vcmfb_y $line
    draw::via via2 $x $cascode_y $pad
    draw::via via2 $x $vcmfb_y $pad
}
draw::hline m2 $drain_cp $drain_cn $vcmfb_y $line
draw::via via2 $x_centre $vcmfb_y $pad
draw::rect m3 [expr {$x_centre - 0.16}] 0 [expr {$x_centre + 0.16}] $vcmfb_y

# Take each well ring to its net; the stubs end inside the ring's lower side, clear of the gate strip
set stub_sensep [expr {$x_sensep - 2.0}]
set stub_vcm_p [expr {$x_replica_p - 2.0}]
set stub_vcm_n [expr {$x_replica_n + 2.0}]
set stub_sensen [expr {$x_sensen + 2.0}]
draw::rect m1 [expr {$stub_sensep - 0.16}] 0 [expr {$stub_sensep + 0.16}] [expr {$unit_y - $ring_y}]
draw::rect m1 [expr {$stub_sensen - 0.16}] 0 [expr {$stub_sensen + 0.16}] [expr {$unit_y - $ring_y}]
foreach x [list $stub_vcm_p $stub_vcm_n] {
    draw::rect m1 [expr {$x - 0.16}] [expr {$vcm_y - 0.16}] [expr {$x + 0.16}] [expr {$unit_y - $ring_y}]
    draw::via via1 $x $vcm_y $pad
}
draw::rect m2 $stub_vcm_p [expr {$vcm_y - 0.16}] $right_edge [expr {$vcm_y + 0.16}]

# Label the ports
puts "pb_cmfb: labelling ports"
draw::pin sensep m1 [expr {$stub_sensep - 0.16}] 0 [expr {$stub_sensep + 0.16}] 0.5 1
draw::pin sensen m1 [expr {$stub_sensen - 0.16}] 0 [expr {$stub_sensen + 0.16}] 0.5 2
draw::pin vcm m2 [expr {$right_edge - 0.5}] [expr {$vcm_y - 0.16}] $right_edge [expr {$vcm_y + 0.16}] 3
draw::pin vcmfb m3 [expr {$x_centre - 0.16}] 0 [expr {$x_centre + 0.16}] 0.5 4
draw::pin gcc m2 0 [expr {$gcc_y - 0.16}] 0.5 [expr {$gcc_y + 0.16}] 5
draw::pin vbpc m2 0 [expr {$vbpc_y - 0.16}] 0.5 [expr {$vbpc_y + 0.16}] 6
draw::pin vsrc m2 [expr {$x_centre - 0.3}] [expr {$rail_y - 0.3}] [expr {$x_centre + 0.3}] [expr {$rail_y + 0.3}] 7

# Write the layout
select top cell
puts "pb_cmfb: bounding box [box values] um"
gds write build/pb_cmfb.gds

# Write the drawn wells' junctions
set wells {}
foreach {name net bbox} [list SP sensep $well_sensep SN sensen $well_sensen CMP vcm $well_replica_p \
                             CMN vcm $well_replica_n DUM_L vsrc $well_dummy_left DUM_R vsrc $well_dummy_right \
                             CASC vsrc $well_cascode] {
    lappend wells [list $name $net {*}$bbox]
}
draw::write_wells pb_cmfb build/pb_cmfb_wells.sp {vss sensep sensen vcm vsrc} $wells
quit -noprompt
