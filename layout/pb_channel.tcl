# pb_channel layout

source [file join [file dirname [info script]] primitives.tcl]

# Read the drawn leaves; stop when one is missing, because a channel over a stale or absent
# leaf would still write a GDS
set leaves {pb_power pb_input pb_cmfb pb_output}
foreach leaf $leaves {
    if {![file exists build/$leaf.gds]} {
        puts stderr "pb_channel: build/$leaf.gds is missing; draw the leaves first"
        exit 1
    }
}
gds readonly true
gds rescale false
foreach leaf $leaves {
    gds read build/$leaf.gds
}

# Floor plan, in um from the lower left corner. pb_input sits on the vertical axis with
# pb_cmfb below it and pb_power above it, and one pb_output on either side, the right one
# mirrored, so that x and y, outp and outn and the sense lines are mirror images. Shared nets
# cross the channel on Metal4 tracks from edge to edge, vertical runs are Metal5 in the gaps
# beside pb_input, and each leaf pin is reached in free space at the leaf's edge.
set edge 1.0
set output_width 83.0
set input_width 139.4
set input_height 105.85
set cmfb_width 82.92
set cmfb_height 20.9
set gap 16.0

set input_x [expr {$edge + $output_width + $gap}]
set axis [expr {$input_x + $input_width / 2.0}]
set width [expr {2.0 * $axis}]
set right_output_x [expr {$width - $edge - $output_width}]
set cmfb_x [expr {$axis - $cmfb_width / 2.0}]

set cmfb_y 12.0
set input_y 40.0
set output_y [expr {$input_y + $input_height - 48.2}]
set input_top [expr {$input_y + $input_height}]

# Bottom tracks, shared from edge to edge, then the channel's own vssf
set track [dict create vss 1.0 vbn 2.2 vbpc 3.4 vrc 4.6 vssf 6.0]
set track_width 0.5
set sense_y 8.0
set vcmfb_y 9.5

# Metal5 columns in the left gap; the right gap mirrors those that both sides have
set column [dict create vss 85 vrc 86 vbpc 87 vssf 88 out 89 vbp 90 vso 91 x 92 gca 93 \
                gcc 94 vcmfb 95 in1n 96 in1p 97]
set column_width 0.4
set line 0.3
set pad 0.38

# Mirror an x coordinate about the axis
proc mirror {x} {
    global width
    return [expr {$width - $x}]
}

file mkdir build
cellname create pb_channel
load pb_channel -silent
units microns
draw::origin 0 0

# Place the leaves
puts "pb_channel: placing pb_input, pb_cmfb and both pb_output"
foreach {leaf name x y flip} [list pb_input xinput $input_x $input_y 0 pb_cmfb xcmfb $cmfb_x $cmfb_y 0 \
                                  pb_output xoutp $edge $output_y 0 pb_output xoutn $right_output_x $output_y 1] {
    box values ${x}um ${y}um ${x}um ${y}um
    set instance [getcell $leaf]
    select cell $instance
    if {$flip} {
        sideways
    }
    identify $name
    select clear
}
units microns

# Run the shared tracks along the bottom edge, and the channel's vssf between the gaps
puts "pb_channel: drawing the bottom tracks"
foreach net {vss vbn vbpc vrc} {
    draw::hline m4 [expr {$track_width / 2.0}] [expr {$width - $track_width / 2.0}] \
        [dict get $track $net] $track_width
}
draw::hline m4 [dict get $column vssf] [mirror [dict get $column vssf]] [dict get $track vssf] $track_width

# Join x and y to the output stages' inputs below them
puts "pb_channel: wiring x and y"
set in_x [expr {$edge + 52.5}]
set xy_y [expr {$output_y - 2.5}]
set xy_line_x [expr {$input_x + 8.5}]
foreach side {1 -1} {
    set from $in_x
    set to $xy_line_x
    set tap [dict get $column x]
    if {$side < 0} {
        set from [mirror $from]
        set to [mirror $to]
        set tap [mirror $tap]
    }
    draw::vline m3 $from $xy_y [expr {$output_y + 0.3}] $line
    draw::via via3 $from $xy_y $pad
    draw::hline m4 $from $to $xy_y $line
    draw::via via3 $to $xy_y $pad
    draw::via via4 $tap $xy_y $pad
}

# Bring each output stage's edge pins out into its gap
puts "pb_channel: wiring the output stages"
set stage_edge [expr {$edge + $output_width}]
foreach side {1 -1} {
    foreach {net offset layer} {vrc 13.72 3 vssf 34.0 3 out 41.5 3 vbp 44.72 3 vso 46.5 4} {
        set y [expr {$output_y + $offset}]
        set x [dict get $column $net]
        set pin_x [expr {$stage_edge - 0.3}]
        if {$side < 0} {
            set x [mirror $x]
            set pin_x [mirror $pin_x]
        }
        draw::hline m$layer $pin_x $x $y $line
        draw::stack $x $y $layer 5 $pad
    }
}

# Tie each output stage's substrate strap to the vss column
set stage_vss_x [expr {$edge + 64.0}]
set stage_vss_y [expr {$output_y - 4.0}]
foreach side {1 -1} {
    set x $stage_vss_x
    set tap [dict get $column vss]
    if {$side < 0} {
        set x [mirror $x]
        set tap [mirror $tap]
    }
    draw::vline m1 $x $stage_vss_y [expr {$output_y + 0.5}] 0.8
    draw::stack $x $stage_vss_y 1 4 $pad
    draw::hline m4 $x $tap $stage_vss_y $line
    draw::via via4 $tap $stage_vss_y $pad
}

# Feed each output stage's vdd strap from above
set stage_vdd_x [expr {$edge + 66.0}]
set stage_vdd_y [expr {$input_top + 1.5}]
foreach x [list $stage_vdd_x [mirror $stage_vdd_x]] {
    draw::vline m1 $x [expr {$input_top - 0.5}] $stage_vdd_y 0.8
    draw::stack $x $stage_vdd_y 1 5 $pad
}

# Tap pb_input's bottom lines: gcc, vcmfb, vbn and vssf run down past pb_cmfb
puts "pb_channel: wiring pb_input's bias and control lines"
set gcc_x [expr {$input_x + 9.3}]
set vcmfb_x [expr {$input_x + 10.1}]
set vbn_x [expr {$input_x + 10.9}]
set vssf_x [expr {$input_x + 11.7}]
set cmfb_gcc_y [expr {$cmfb_y + 7.6}]
draw::vline m3 $gcc_x [expr {$cmfb_gcc_y - 0.2}] $input_y $line
draw::via via2 $gcc_x $cmfb_gcc_y $pad
draw::hline m2 $gcc_x [expr {$cmfb_x + 0.3}] $cmfb_gcc_y 0.32
draw::vline m3 $vcmfb_x [expr {$vcmfb_y - 0.2}] $input_y $line
draw::via via3 $vcmfb_x $vcmfb_y $pad
draw::hline m4 $vcmfb_x $axis $vcmfb_y $line
draw::via via3 $axis $vcmfb_y $pad
draw::vline m3 $axis [expr {$vcmfb_y - 0.2}] [expr {$cmfb_y + 0.5}] 0.32
draw::vline m3 $vbn_x [expr {[dict get $track vbn] - 0.2}] $input_y $line
draw::via via3 $vbn_x [dict get $track vbn] $pad
draw::vline m3 $vssf_x [expr {[dict get $track vssf] - 0.2}] $input_y $line
draw::via via3 $vssf_x [dict get $track vssf] $pad

# Take the clamps' lines in from the gap: gca and gcc at the column tops, vcmfb above them
foreach {net y line_x} [list gca 92.0 [expr {$input_x + 9.3}] gcc 50.0 $gcc_x vcmfb 70.0 $vcmfb_x] {
    set x [dict get $column $net]
    draw::via via4 $x $y $pad
    draw::hline m4 $x $line_x $y $line
    draw::via via3 $line_x $y $pad
}
set x [mirror [dict get $column gca]]
set line_x [mirror [expr {$input_x + 9.3}]]
draw::via via4 $x 92.0 $pad
draw::hline m4 $x $line_x 92.0 $line
draw::via via3 $line_x 92.0 $pad

# Feed vbpc to pb_input's left end and to pb_cmfb
puts "pb_channel: wiring vbpc, vrc, vss and the vsrc riser"
set vbpc_y [expr {$input_y + 67.85}]
set x [dict get $column vbpc]
draw::hline m2 $x [expr {$input_x + 0.3}] $vbpc_y 0.32
draw::stack $x $vbpc_y 2 5 $pad
draw::via via4 $x [dict get $track vbpc] $pad
set cmfb_vbpc_x [expr {$cmfb_x - 4.0}]
set cmfb_vbpc_y [expr {$cmfb_y + 1.6}]
draw::hline m2 $cmfb_vbpc_x [expr {$cmfb_x + 0.3}] $cmfb_vbpc_y 0.32
draw::via via2 $cmfb_vbpc_x $cmfb_vbpc_y $pad
draw::vline m3 $cmfb_vbpc_x [expr {[dict get $track vbpc] - 0.2}] $cmfb_vbpc_y $line
draw::via via3 $cmfb_vbpc_x [dict get $track vbpc] $pad

# Drop vrc and vss columns onto their tracks
foreach net {vrc vss} {
    foreach x [list [dict get $column $net] [mirror [dict get $column $net]]] {
        draw::via via4 $x [dict get $track $net] $pad
    }
}

# Strap pb_input's substrate ties to the vss column below it
set input_vss_y [expr {$input_y - 2.0}]
draw::vline m1 $axis $input_vss_y [expr {$input_y + 0.5}] 0.8
draw::stack $axis $input_vss_y 1 4 $pad
draw::hline m4 [dict get $column vss] $axis $input_vss_y $line
draw::via via4 [dict get $column vss] $input_vss_y $pad

# Lift pb_cmfb's vsrc rail onto the riser on the axis
set riser_y [expr {$cmfb_y + $cmfb_height + 2.1}]
draw::vline m2 $axis [expr {$cmfb_y + $cmfb_height - 0.3}] $riser_y 0.6
draw::stack $axis $riser_y 2 5 $pad

# Bring pb_cmfb's vcm out to its riser on the right
set vcm_x [expr {$cmfb_x + $cmfb_width + 4.8}]
set cmfb_vcm_y [expr {$cmfb_y + 6.9}]
draw::hline m2 [expr {$cmfb_x + $cmfb_width - 0.3}] $vcm_x $cmfb_vcm_y 0.32
draw::stack $vcm_x $cmfb_vcm_y 2 5 $pad

# Bring the inputs out into the gaps: cell A's on the left, cell B's on the right
puts "pb_channel: wiring the inputs and the sense lines"
foreach {net y side} {in1p 92.9 1 in1n 89.9 1 in2p 91.9 -1 in2n 90.9 -1} {
    set y [expr {$input_y + $y}]
    if {$side > 0} {
        set x [dict get $column $net]
        set end [expr {$input_x + 0.3}]
    } else {
        set x [mirror [dict get $column [string map {in2p in1p in2n in1n} $net]]]
        set end [mirror [expr {$input_x + 0.3}]]
    }
    draw::hline m2 $x $end $y 0.32
    draw::stack $x $y 2 5 $pad
}

# Drop the sense lines from pb_cmfb's bottom to the bottom edge
foreach x [list [expr {$cmfb_x + 18.28}] [mirror [expr {$cmfb_x + 18.28}]]] {
    draw::vline m1 $x $sense_y [expr {$cmfb_y + 0.4}] 0.32
    draw::stack $x $sense_y 1 5 $pad
    draw::vline m5 $x 0.3 $sense_y $column_width
}

# Place pb_power above pb_input, its vsrc pin on the axis
puts "pb_channel: placing pb_power"
set power_x [expr {$axis - 47.6}]
set power_y 154.0
set power_top [expr {$power_y + 14.0}]
box values ${power_x}um ${power_y}um ${power_x}um ${power_y}um
select cell [getcell pb_power]
identify xpower
select clear
units microns

# Levels of the band between pb_input and pb_power; mirrored pairs share a level
set level [dict create vsrc 147.0 vso 147.8 vssf 148.6 out 149.4 x 150.2 gca 151.0 gcc 151.8 vcmfb 152.6 \
               vss 153.4]

# Take each of pb_power's bottom pins down to its level and along to its column: offset of the
# pin from pb_power's left edge, its width, its column and, for a pair, its mirror
puts "pb_channel: wiring pb_power's switched nodes"
foreach {net offset pin_width pair} {out 1.6 0.4 1 x 6.6 0.26 1 gca 9.6 0.26 1 vssf 24.635 1.1 0 \
                                     gcc 72.07 0.26 0 vcmfb 81.57 0.26 0} {
    set y [dict get $level $net]
    set sides {1}
    if {$pair} {
        set sides {1 -1}
    }
    foreach side $sides {
        set x [expr {$power_x + $offset}]
        set tap [dict get $column $net]
        if {$side < 0} {
            set x [mirror $x]
            set tap [mirror $tap]
        }
        draw::vline m2 $x $y [expr {$power_y + 0.3}] $pin_width
        draw::stack $x $y 2 4 $pad
        draw::hline m4 $x $tap $y $line
        draw::via via4 $tap $y $pad
    }
}

# Tie pb_power's substrate strip to the vss column by metal
set power_vss_x [expr {$power_x + 0.5}]
set y [dict get $level vss]
draw::vline m1 $power_vss_x $y [expr {$power_y + 0.4}] 0.8
draw::stack $power_vss_x $y 1 4 $pad
draw::hline m4 [dict get $column vss] $power_vss_x $y $line
draw::via via4 [dict get $column vss] $y $pad

# Feed both output stages' vso from the one header, across the band
set vso_x [expr {$power_x + 50.6}]
set y [dict get $level vso]
draw::vline m2 $vso_x $y [expr {$power_y + 0.3}] 1.1
draw::stack $vso_x $y 2 4 $pad
draw::hline m4 [dict get $column vso] [mirror [dict get $column vso]] $y $line
foreach tap [list [dict get $column vso] [mirror [dict get $column vso]]] {
    draw::via via4 $tap $y $pad
}

# Feed pb_input's vsrc rail straight down from the header and lift it onto the riser
draw::vline m2 $axis [expr {$input_top - 0.3}] [expr {$power_y + 0.3}] 1.1
draw::stack $axis [dict get $level vsrc] 2 5 $pad

# Bring the enable nodes out of pb_power a little way, each labelled at the channel's own level
# so that a testbench reaches them by one path in the schematic and the extraction
foreach {net offset} {early 22.47 enable_b 27.27 enable 53.47 release 70.07} {
    set x [expr {$power_x + $offset}]
    draw::rect m2 [expr {$x - 0.2}] [expr {$power_y - 0.6}] [expr {$x + 0.2}] [expr {$power_y + 0.3}]
    label $net c m2
}

# Run the shared tracks along the top edge and take pb_power's top pins up to them
puts "pb_channel: drawing the top tracks"
set top_track [dict create valid 170.0 en_bias 171.2 vcm 172.4 vbp 173.6 vdd 175.0]
set top_edge 177.0
foreach net {valid en_bias vcm vbp} {
    draw::hline m4 [expr {$track_width / 2.0}] [expr {$width - $track_width / 2.0}] \
        [dict get $top_track $net] $track_width
}
draw::hline m4 0.5 [expr {$width - 0.5}] [dict get $top_track vdd] 1.0
foreach {net offset} {valid 28.14 en_bias 21.54 vcm 2.48 vbp 75.4 vdd 45.74} {
    set x [expr {$power_x + $offset}]
    set y [dict get $top_track $net]
    draw::vline m2 $x [expr {$power_top - 0.3}] $y 0.4
    draw::stack $x $y 2 4 $pad
}
set en_x [expr {$power_x + 19.94}]
draw::vline m2 $en_x [expr {$power_top - 0.3}] [expr {$top_edge - 0.3}] 0.4

# Draw the Metal5 columns in both gaps, each from its lowest tap to its highest
puts "pb_channel: drawing the gap columns"
set stage_y [expr {$output_y + 34.0}]
foreach {net low high both} [list \
        vss [dict get $track vss] $stage_vss_y 1 \
        vrc [dict get $track vrc] [expr {$output_y + 13.72}] 1 \
        vbpc [dict get $track vbpc] $vbpc_y 0 \
        vssf [dict get $track vssf] [dict get $level vssf] 0 \
        out 0.3 [dict get $level out] 1 \
        vbp [expr {$output_y + 44.72}] [dict get $top_track vbp] 1 \
        vso [expr {$output_y + 46.5}] [dict get $level vso] 1 \
        x $xy_y [dict get $level x] 1 \
        gca 92.0 [dict get $level gca] 1 \
        gcc 50.0 [dict get $level gcc] 0 \
        vcmfb 70.0 [dict get $level vcmfb] 0 \
        in1n [expr {$input_y + 89.9}] [expr {$top_edge - 0.3}] 1 \
        in1p [expr {$input_y + 89.9}] [expr {$top_edge - 0.3}] 1] {
    set x [dict get $column $net]
    draw::vline m5 $x $low $high $column_width
    if {$both} {
        draw::vline m5 [mirror $x] $low $high $column_width
    }
}
draw::vline m5 [mirror [dict get $column vssf]] [dict get $track vssf] $stage_y $column_width
draw::vline m5 [dict get $column vss] $stage_vss_y [dict get $level vss] $column_width
foreach tap [list [dict get $column vssf] [mirror [dict get $column vssf]]] {
    draw::via via4 $tap [dict get $track vssf] $pad
}
foreach tap [list [dict get $column vbp] [mirror [dict get $column vbp]]] {
    draw::via via4 $tap [dict get $top_track vbp] $pad
}

# Risers: vsrc on the axis, vcm from pb_cmfb, vdd of both output stages
draw::vline m5 $axis $riser_y [dict get $level vsrc] $column_width
draw::vline m5 $vcm_x $cmfb_vcm_y [dict get $top_track vcm] $column_width
draw::via via4 $vcm_x [dict get $top_track vcm] $pad
foreach x [list $stage_vdd_x [mirror $stage_vdd_x]] {
    draw::vline m5 $x $stage_vdd_y [dict get $top_track vdd] $column_width
    draw::via via4 $x [dict get $top_track vdd] $pad
}

# Label the ports: the tracks at the left edge, inputs and en on the top edge, outputs and
# sense lines on the bottom edge
puts "pb_channel: labelling the ports"
foreach {net y} [list vss [dict get $track vss] vbn [dict get $track vbn] vbpc [dict get $track vbpc] \
                     vrc [dict get $track vrc] valid [dict get $top_track valid] \
                     en_bias [dict get $top_track en_bias] vcm [dict get $top_track vcm] \
                     vbp [dict get $top_track vbp] vdd [dict get $top_track vdd]] {
    draw::pin $net m4 0 [expr {$y - 0.2}] 0.6 [expr {$y + 0.2}]
}
foreach {net x} [list in1p [dict get $column in1p] in1n [dict get $column in1n] \
                     in2p [mirror [dict get $column in1p]] in2n [mirror [dict get $column in1n]]] {
    draw::pin $net m5 [expr {$x - 0.2}] [expr {$top_edge - 0.6}] [expr {$x + 0.2}] $top_edge
}
draw::pin en m2 [expr {$en_x - 0.2}] [expr {$top_edge - 0.6}] [expr {$en_x + 0.2}] $top_edge
set sense_x [expr {$cmfb_x + 18.28}]
foreach {net x} [list outp [dict get $column out] outn [mirror [dict get $column out]] \
                     sensep $sense_x sensen [mirror $sense_x]] {
    draw::pin $net m5 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.6
}

# Write the layout
select top cell
puts "pb_channel: bounding box [box values] um"
gds write build/pb_channel.gds
quit -noprompt
