# pb_input layout

source [file join [file dirname [info script]] primitives.tcl]

# PMOS half: cells A and B as a common-centroid array, cascodes below it
namespace eval pb_pmos {
    # Unit well half sizes, as drawn by the gencell with guard 1 (w 10, l 10)
    variable well_hx 6.16
    variable well_hy 6.05

    # NW.b1 needs 1.8 um of p-well between wells on different nets
    variable well_gap 1.8
    variable pitch_x [expr {2 * $well_hx + $well_gap}]

    # Widen the row gap to 3 um so that the input tracks run 0.68 um apart
    variable row_gap 3.0
    variable pitch_y [expr {2 * $well_hy + $row_gap}]

    # Offsets inside a unit (from its centre) of the gencell's Metal2 strips
    variable sd_x 5.19
    variable gate_y 5.22

    # Routing widths and via pad size
    variable line_w 0.32
    variable pad 0.32
    variable track_pitch 0.7
    # Input track pitch; a stub must clear the far row's ring by 0.18 um
    variable input_pitch 1.0

    # Array order, top row left to right; the bottom row is its point reflection
    variable top_row {A1 B1 RB1 RA1 RA2 RB2 B2 A2}

    # Device nets: bulk, gate, drain
    variable bulk_net  [dict create A1 in1p A2 in1n RA1 in1p RA2 in1n \
                                    B1 in2p B2 in2n RB1 in2p RB2 in2n]
    variable gate_net  [dict create A1 gca A2 gca RA1 gca RA2 gca \
                                    B1 gcb B2 gcb RB1 gcb RB2 gcb]
    variable drain_net [dict create A1 da1 A2 da2 RA1 gca RA2 gca \
                                    B1 db1 B2 db2 RB1 gcb RB2 gcb]

    # Cascodes, left to right: name, source net, drain net
    variable cascodes {{CA1 da1 x} {CB1 db1 x} {CB2 db2 y} {CA2 da2 y}}

    # Drawn wells: name net llx lly urx ury (um, in the parent cell)
    variable wells {}

}

# Return the centre x of array column k (0 and 9 hold the dummies)
proc pb_pmos::col_x {k} {
    variable well_hx
    variable pitch_x
    return [expr {$well_hx + $k * $pitch_x}]
}

# Return the vertical plan, relative to the origin (the lower left corner of the half)
proc pb_pmos::plan {} {
    variable pitch_y
    variable track_pitch
    variable input_pitch
    set p [dict create]

    # Fit port stubs, x/y links and the vbpc bus below the cascode centre
    dict set p casc_y 4.85
    dict set p link_y [expr {4.85 - 3.7}]
    dict set p vbpc_y [expr {4.85 - 3.0}]

    # Raise the bottom row 13 um above the cascodes to hold the seven buses
    set yb [expr {4.85 + 13.0}]
    dict set p bot_y $yb
    dict set p top_y [expr {$yb + $pitch_y}]

    # Stack the lower buses, top to bottom
    set names {da1 da2 db1 db2 gca gcb vsrc}
    for {set i 0} {$i < [llength $names]} {incr i} {
        dict set p bus_[lindex $names $i] [expr {$yb - 5.95 - $i * $track_pitch}]
    }

    # Centre the input tracks in the row gap, top to bottom
    set mid [expr {$yb + $pitch_y / 2.0}]
    set inputs {in1p in2p in2n in1n}
    for {set i 0} {$i < 4} {incr i} {
        dict set p track_[lindex $inputs $i] [expr {$mid + (1.5 - $i) * $input_pitch}]
    }

    # Place the top vsrc rail, 0.6 um wide
    dict set p rail_y [expr {$yb + $pitch_y + 6.6}]
    dict set p top_edge [expr {$yb + $pitch_y + 6.9}]
    dict set p right_edge [expr {[col_x 9] + 6.16}]
    return $p
}

# Record a well from a bounding box in absolute um
proc pb_pmos::add_well {name net bbox} {
    variable wells
    lappend wells [list $name $net {*}$bbox]
}

# Place the 16 bulk-driven units and the four dummies
proc pb_pmos::draw_units {} {
    variable bulk_net
    set p [plan]
    set rows [list top [dict get $p top_y] bot [dict get $p bot_y]]

    foreach {row y} $rows {
        for {set k 0} {$k < 10} {incr k} {
            set x [col_x $k]
            if {$k == 0 || $k == 9} {
                set name DUM_[string toupper [string index $row 0]][expr {$k == 0 ? "L" : "R"}]
                set net vsrc
            } else {
                set device [unit_device $row $k]
                set name ${device}_[expr {$row eq "top" ? 0 : 1}]
                set net [dict get $bulk_net $device]
            }
            set bbox [draw::device sg13_lv_pmos p$name $x $y w 10 l 10 nf 1 m 1 guard 1]
            add_well $name $net $bbox
        }
    }
}

# Return the device at row and column k (1 to 8)
proc pb_pmos::unit_device {row k} {
    variable top_row
    if {$row eq "top"} {
        return [lindex $top_row [expr {$k - 1}]]
    }
    return [lindex $top_row [expr {8 - $k}]]
}

# Place the four cascodes in one well with a vsrc tap along its top
proc pb_pmos::draw_cascodes {} {
    variable cascodes
    variable pad
    set p [plan]
    set yc [dict get $p casc_y]
    set xs [casc_xs]

    foreach c $cascodes x $xs {
        draw::device sg13_lv_pmos p[lindex $c 0] $x $yc w 4 l 2 nf 1 m 1 guard 0
    }

    # Draw the tap strip under the vsrc bus, 0.36 um tall for one 0.16 um contact row
    set ty [dict get $p bus_vsrc]
    set tx1 [expr {[lindex $xs 0] - 1.3}]
    set tx2 [expr {[lindex $xs end] + 1.3}]
    draw::rect nsd $tx1 [expr {$ty - 0.18}] $tx2 [expr {$ty + 0.18}]
    draw::rect m1 [expr {$tx1 + 0.05}] [expr {$ty - 0.13}] [expr {$tx2 - 0.05}] [expr {$ty + 0.13}]
    draw::rect nsc [expr {$tx1 + 0.1}] [expr {$ty - 0.08}] [expr {$tx2 - 0.1}] [expr {$ty + 0.08}]

    # Draw the shared well; the gencell wells reach 2.31 um either side of the cascode centre
    set wx1 [expr {[lindex $xs 0] - 1.65}]
    set wx2 [expr {[lindex $xs end] + 1.65}]
    set wy1 [expr {$yc - 2.31}]
    set wy2 [expr {$ty + 0.18 + 0.31}]
    draw::rect nwell $wx1 $wy1 $wx2 $wy2

    # Tie the tap to the vsrc bus
    for {set x [expr {$tx1 + 0.6}]} {$x < $tx2 - 0.5} {set x [expr {$x + 2.0}]} {
        draw::via via1 $x $ty $pad
    }

    add_well CASC vsrc [list [expr {$draw::ox + $wx1}] [expr {$draw::oy + $wy1}] \
                             [expr {$draw::ox + $wx2}] [expr {$draw::oy + $wy2}]]
}

# Return the cascode centres, chosen to miss the array's Metal3 lines in the bus area
proc pb_pmos::casc_xs {} {
    set xc [expr {([col_x 0] + [col_x 9]) / 2.0}]
    return [list [expr {$xc - 12}] [expr {$xc - 4}] [expr {$xc + 4}] [expr {$xc + 12}]]
}

# Join drain, source and gate of a dummy to its well ring in Metal1
proc pb_pmos::tie_dummy {cx cy} {
    draw::rect m1 [expr {$cx - 5.7}] [expr {$cy - 1}] [expr {$cx - 5.2}] [expr {$cy + 1}]
    draw::rect m1 [expr {$cx + 5.2}] [expr {$cy - 1}] [expr {$cx + 5.7}] [expr {$cy + 1}]
    draw::rect m1 [expr {$cx - 0.5}] [expr {$cy + 5.2}] [expr {$cx + 0.5}] [expr {$cy + 5.6}]
}

# Wire the array: sources, gates, drains, dummies and input wells
proc pb_pmos::route_array {} {
    variable line_w
    variable pad
    variable sd_x
    variable gate_y
    variable gate_net
    variable drain_net
    variable bulk_net
    set p [plan]
    set yt [dict get $p top_y]
    set yb [dict get $p bot_y]
    set rail [dict get $p rail_y]
    set right [dict get $p right_edge]

    # Draw the top vsrc rail across the whole half
    draw::rect m2 0 [expr {$rail - 0.3}] $right [expr {$rail + 0.3}]

    # Drop vsrc from the rail through both source strips to the lower bus
    set ybus [dict get $p bus_vsrc]
    for {set k 0} {$k < 10} {incr k} {
        set x [expr {[col_x $k] + $sd_x}]
        draw::vline m3 $x $rail $ybus $line_w
        foreach y [list $rail $yt $yb $ybus] {draw::via via2 $x $y $pad}
    }
    draw::hline m2 [expr {[col_x 0] + $sd_x}] [expr {[col_x 9] + $sd_x}] $ybus $line_w

    # Tie the dummies
    foreach k {0 9} {
        foreach y [list $yt $yb] {tie_dummy [col_x $k] $y}
    }

    # Collect the Metal3 drop points on each lower bus
    set taps [dict create]

    for {set k 1} {$k <= 8} {incr k} {
        set cx [col_x $k]
        set top [unit_device top $k]
        set bot [unit_device bot $k]

        # Run the gate line through all four gate strips of the column
        set gnet [dict get $gate_net $top]
        set gbus [dict get $p bus_$gnet]
        draw::vline m3 $cx [expr {$yt + $gate_y}] $gbus $line_w
        foreach y [list [expr {$yt + $gate_y}] [expr {$yt - $gate_y}] \
                        [expr {$yb + $gate_y}] [expr {$yb - $gate_y}] $gbus] {
            draw::via via2 $cx $y $pad
        }
        dict lappend taps $gnet $cx

        foreach row {top bot} device [list $top $bot] y [list $yt $yb] {
            set dnet [dict get $drain_net $device]
            if {$dnet eq $gnet} {
                # Join a replica's drain strip to its upper gate strip
                draw::rect m2 [expr {$cx - $sd_x - 0.1}] [expr {$y + 4.85}] \
                        [expr {$cx - 4.7}] [expr {$y + 5.365}]
                continue
            }

            # Take a main drain down to its bus; the lower unit jogs aside to clear the upper line
            set dbus [dict get $p bus_$dnet]
            if {$row eq "top"} {
                set x [expr {$cx - $sd_x}]
                set ydrop $y
            } else {
                set x [expr {$cx - 3.6}]
                set ydrop [expr {$y - 2.0}]
                draw::hline m2 [expr {$cx - $sd_x}] $x $ydrop $line_w
            }
            draw::vline m3 $x $ydrop $dbus $line_w
            draw::via via2 $x $ydrop $pad
            draw::via via2 $x $dbus $pad
            dict lappend taps $dnet $x
        }

        # Take each well ring to its input track; top units tap left of centre, bottom units right
        foreach row {top bot} device [list $top $bot] y [list $yt $yb] {
            set net [dict get $bulk_net $device]
            set ty [dict get $p track_$net]
            # The stub ends inside the 0.16 um ring side to keep clear of the gate contact
            if {$row eq "top"} {
                set x [expr {$cx - 2.0}]
                draw::rect m1 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$y - 5.55}]
            } else {
                set x [expr {$cx + 2.0}]
                draw::rect m1 [expr {$x - 0.16}] [expr {$y + 5.55}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
            }
            draw::via via1 $x $ty $pad
        }
    }

    # Run the input tracks across the whole half
    foreach net {in1p in2p in2n in1n} {
        set ty [dict get $p track_$net]
        draw::rect m2 0 [expr {$ty - 0.16}] $right [expr {$ty + 0.16}]
    }

    return $taps
}

# Wire the cascodes: sources from the drain buses, gates to vbpc, drains to x and y
proc pb_pmos::route_cascodes {taps} {
    variable line_w
    variable pad
    variable cascodes
    set p [plan]
    set yc [dict get $p casc_y]
    set yv [dict get $p vbpc_y]
    set yl [dict get $p link_y]
    set xs [casc_xs]

    foreach c $cascodes x $xs {
        lassign $c name snet dnet

        # Feed the source strip, right of the gate, from its bus
        set sx [expr {$x + 1.19}]
        set sbus [dict get $p bus_$snet]
        draw::vline m3 $sx $sbus $yc $line_w
        draw::via via2 $sx $sbus $pad
        draw::via via2 $sx $yc $pad
        dict lappend taps $snet $sx

        # Tie the lower gate strip to the vbpc bus
        draw::vline m3 $x [expr {$yc - 2.22}] $yv $line_w
        draw::via via2 $x [expr {$yc - 2.22}] $pad
        draw::via via2 $x $yv $pad

        # Take the drain strip, left of the gate, to its output link
        set dx [expr {$x - 1.19}]
        draw::vline m3 $dx $yc $yl $line_w
        draw::via via2 $dx $yc $pad
        draw::via via2 $dx $yl $pad
    }

    # Run the vbpc bus from the left edge to the last cascode gate
    draw::hline m2 0.16 [lindex $xs end] $yv $line_w

    # Link the x and y drains, with their port stubs midway
    foreach pair {{0 1 x} {2 3 y}} {
        lassign $pair i j net
        set x1 [expr {[lindex $xs $i] - 1.19}]
        set x2 [expr {[lindex $xs $j] - 1.19}]
        draw::hline m2 $x1 $x2 $yl $line_w
        set xm [expr {($x1 + $x2) / 2.0}]
        draw::via via2 $xm $yl $pad
        draw::rect m3 [expr {$xm - 0.16}] 0 [expr {$xm + 0.16}] $yl
        dict set taps stub_$net $xm
    }

    # Drop the gca and gcb stubs clear of the cascodes and the column lines
    set xc [expr {([col_x 0] + [col_x 9]) / 2.0}]
    foreach net {gca gcb} sx [list [expr {$xc - 18}] [expr {$xc + 18}]] {
        set ybus [dict get $p bus_$net]
        draw::via via2 $sx $ybus $pad
        draw::rect m3 [expr {$sx - 0.16}] 0 [expr {$sx + 0.16}] $ybus
        dict lappend taps $net $sx
        dict set taps stub_$net $sx
    }

    # Draw each bus between its outermost drops
    foreach net {da1 da2 db1 db2 gca gcb} {
        set xs_net [lsort -real [dict get $taps $net]]
        draw::hline m2 [lindex $xs_net 0] [lindex $xs_net end] [dict get $p bus_$net] $line_w
    }
    return $taps
}

# Label one port on its stub and return the stub in absolute um
proc pb_pmos::pin {name index layer x1 y1 x2 y2} {
    draw::pin $name $layer $x1 $y1 $x2 $y2 $index
    return [list $name $layer [draw::grid [expr {$draw::ox + $x1}]] [draw::grid [expr {$draw::oy + $y1}]] \
                [draw::grid [expr {$draw::ox + $x2}]] [draw::grid [expr {$draw::oy + $y2}]]]
}

# Label every port, numbered from first; return name, layer and rectangle of each stub
proc pb_pmos::draw_ports {taps first} {
    set p [plan]
    set stubs {}
    set index $first

    # Inputs at the left end of their tracks
    foreach net {in1p in1n in2p in2n} {
        set ty [dict get $p track_$net]
        lappend stubs [pin $net $index m2 0 [expr {$ty - 0.16}] 0.32 [expr {$ty + 0.16}]]
        incr index
    }

    # x, y, gca and gcb on the bottom edge
    foreach net {x y gca gcb} {
        set xs [dict get $taps stub_$net]
        lappend stubs [pin $net $index m3 [expr {$xs - 0.16}] 0 [expr {$xs + 0.16}] 0.32]
        incr index
    }

    # vbpc at the left end of its bus
    set yv [dict get $p vbpc_y]
    lappend stubs [pin vbpc $index m2 0 [expr {$yv - 0.16}] 0.32 [expr {$yv + 0.16}]]
    incr index

    # vsrc on the top rail, at its middle
    set rail [dict get $p rail_y]
    set xm [expr {[dict get $p right_edge] / 2.0}]
    lappend stubs [pin vsrc $index m2 [expr {$xm - 0.3}] [expr {$rail - 0.3}] \
                       [expr {$xm + 0.3}] [expr {$rail + 0.3}]]
    incr index

    # da1 on its bus, midway between its outermost drops
    set drops [lsort -real [dict get $taps da1]]
    set xd [expr {([lindex $drops 0] + [lindex $drops end]) / 2.0}]
    set yd [dict get $p bus_da1]
    lappend stubs [pin da1 $index m2 [expr {$xd - 0.16}] [expr {$yd - 0.16}] \
                       [expr {$xd + 0.16}] [expr {$yd + 0.16}]]
    return $stubs
}

# Draw the whole PMOS half into the edit cell with its lower left corner at (x, y) um
proc pb_pmos::draw {x y {first_port 1}} {
    variable wells
    draw::origin $x $y
    set wells {}

    puts "pb_pmos: placing units"
    draw_units
    puts "pb_pmos: placing cascodes"
    draw_cascodes
    puts "pb_pmos: routing"
    set taps [route_array]
    set taps [route_cascodes $taps]
    set stubs [draw_ports $taps $first_port]
    return $stubs
}

# NMOS half: interdigitated sinks and loads, with the CMFB replicas' sink and the vcmfb diode
namespace eval nmos_half {
    # Finger 10.68 um wide, 0.32 um gap keeps diffusion and Metal1 apart
    variable pitch 11.0
    variable row_pitch 3.6
    # Centre line of the array, measured from its left edge
    variable mid 61.35
    # Tap stripe to row centre, clears pSD.j (0.3 um to nFET) with margin
    variable stripe_gap 2.3
    # Tap column edges from the centre line
    variable tap_inner 55.30
    variable tap_outer 55.60
    # Innermost trunk column and trunk pitch (0.3 um Metal3, 0.5 um space)
    variable column0 56.4
    variable column_pitch 0.8
    variable height 58.0

    # Trunk column of each net, counted outward from the tap column
    variable column {
        lx1 0 lx3 0 sa1 0 sa3 0 ly1 0 ly3 0 sb1 0 sb3 0
        lx2 1 sa2 1 ly2 1 sb2 1
        vssf 2 vbn 3 vcmfb 4 gca 5 gcb 5 x 6 y 6
        gcc 5
    }
    variable top_ports {x y gca gcb}
    variable bottom_ports {vssf vbn vcmfb gcc}

    # Via2 heights collected per net and side while rows are drawn
    variable trunk_rows
}

# Place one unit finger with its gate centre at (xc, yc)
proc nmos_half::finger {name xc yc} {
    draw::device sg13_lv_nmos nmos_$name $xc $yc w 2.5 l 10 nf 1 m 1 \
        topc 1 botc 1 viasrc 0 viadrn 0 viagate 0
}

# Place a dummy finger tied to vss; side is -1 at the left end, +1 at the right
proc nmos_half::dummy {name xc yc side} {
    variable mid
    variable tap_outer
    finger $name $xc $yc

    # Tie gate, source and drain together
    draw::rect metal1 [expr {$xc - 5.32}] [expr {$yc - 1.18}] [expr {$xc - 5.06}] [expr {$yc + 1.67}]
    draw::rect metal1 [expr {$xc + 5.06}] [expr {$yc - 1.18}] [expr {$xc + 5.32}] [expr {$yc + 1.67}]
    draw::rect metal1 [expr {$xc - 5.32}] [expr {$yc + 1.39}] [expr {$xc + 5.32}] [expr {$yc + 1.67}]

    # Join the outer strip to the tap column
    if {$side < 0} {
        draw::rect metal1 [expr {$mid - $tap_outer}] [expr {$yc - 0.14}] [expr {$xc - 5.06}] [expr {$yc + 0.14}]
    } else {
        draw::rect metal1 [expr {$xc + 5.06}] [expr {$yc - 0.14}] [expr {$mid + $tap_outer}] [expr {$yc + 0.14}]
    }
}

proc nmos_half::column_x {net side} {
    variable mid
    variable column
    variable column0
    variable column_pitch
    set offset [expr {$column0 + $column_pitch * [dict get $column $net]}]
    if {$side eq "L"} {
        return [expr {$mid - $offset}]
    }
    return [expr {$mid + $offset}]
}

# Draw one row of unit fingers (eight, or fewer around the centre line) between two dummies.
# pattern: device per position; roles: device -> {upper lower};
# slots: net -> {track offset, extent L, R, B (both) or N (inside the row)}
proc nmos_half::row {name yc gate pattern roles slots} {
    variable mid
    variable pitch
    variable trunk_rows

    # Place dummies and active fingers
    set count [llength $pattern]
    set first [expr {$mid - ($count / 2 + 0.5) * $pitch}]
    dummy ${name}_d0 $first $yc -1
    dummy ${name}_d9 [expr {$first + ($count + 1) * $pitch}] $yc 1
    set vias {}
    for {set p 0} {$p < $count} {incr p} {
        set xc [expr {$first + ($p + 1) * $pitch}]
        set device [lindex $pattern $p]
        finger ${name}_${p}_$device $xc $yc

        # Mirror the two halves so each device has both current directions
        lassign [dict get $roles $device] upper lower
        if {$p < $count / 2} {
            set upper_x [expr {$xc - 5.19}]
            set lower_x [expr {$xc + 5.19}]
        } else {
            set upper_x [expr {$xc + 5.19}]
            set lower_x [expr {$xc - 5.19}]
        }
        dict lappend vias $upper $upper_x
        dict lappend vias $lower $lower_x
    }

    # Drop each strip onto its net's track
    foreach net [dict keys $vias] {
        set y [expr {$yc + [lindex [dict get $slots $net] 0]}]
        foreach x [dict get $vias $net] {
            draw::via via1 $x $y
        }
    }

    # Run every Metal2 track over the whole row, so mirrored nets get equal coupling, then out to its trunk
    foreach net [dict keys $slots] {
        lassign [dict get $slots $net] offset extent
        set y [expr {$yc + $offset}]
        set x1 [expr {$first + $pitch - 5.34}]
        set x2 [expr {$first + $count * $pitch + 5.34}]
        if {$extent in {L B}} {
            set x1 [expr {[column_x $net L] - 0.15}]
            dict lappend trunk_rows "$net L" $y
        }
        if {$extent in {R B}} {
            set x2 [expr {[column_x $net R] + 0.15}]
            dict lappend trunk_rows "$net R" $y
        }
        draw::rect metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    }

    # Strap the gates on Metal1 at both ends and carry them out on Metal2
    set gate_x1 [expr {$first + $pitch - 4.98}]
    set gate_x2 [expr {$first + $count * $pitch + 4.98}]
    foreach end {1 -1} {
        set y [expr {$yc + $end * 1.53}]
        draw::rect metal1 $gate_x1 [expr {$y - 0.14}] $gate_x2 [expr {$y + 0.14}]
        for {set p 0} {$p < $count} {incr p} {
            draw::via via1 [expr {$first + ($p + 1) * $pitch}] $y
        }
        draw::rect metal2 [expr {[column_x $gate L] - 0.15}] [expr {$y - 0.14}] \
            [expr {[column_x $gate R] + 0.15}] [expr {$y + 0.14}]
        dict lappend trunk_rows "$gate L" $y
        dict lappend trunk_rows "$gate R" $y
    }
}

# Draw a horizontal substrate tie on vss
proc nmos_half::tap_stripe {y} {
    variable mid
    variable tap_outer
    set x1 [expr {$mid - $tap_outer}]
    set x2 [expr {$mid + $tap_outer}]
    draw::rect psd $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    draw::rect psc [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    draw::rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Draw a vertical substrate tie on vss
proc nmos_half::tap_column {x1 x2 y1 y2} {
    draw::rect psd $x1 [expr {$y1 - 0.15}] $x2 [expr {$y2 + 0.15}]
    draw::rect psc [expr {$x1 + 0.07}] [expr {$y1 - 0.08}] [expr {$x2 - 0.07}] [expr {$y2 + 0.08}]
    draw::rect metal1 $x1 [expr {$y1 - 0.15}] $x2 [expr {$y2 + 0.15}]
}

# Build the track map of a row: the first device's nets above the centre,
# the second device's nets on the mirrored slots below, a shared lower net on the centre
proc nmos_half::mirrored_slots {top top_side bottom bottom_side} {
    lassign $top top_upper top_lower
    lassign $bottom bottom_upper bottom_lower
    set slots [dict create $top_upper [list 1.0 $top_side] $bottom_upper [list -1.0 $bottom_side]]
    if {$top_lower eq $bottom_lower} {
        dict set slots $top_lower {0.0 B}
    } else {
        dict set slots $top_lower [list 0.5 $top_side]
        dict set slots $bottom_lower [list -0.5 $bottom_side]
    }
    return $slots
}

# Drain and source of one level of a four-high stack: from its top net down to vssf
proc nmos_half::stack_nets {top prefix level} {
    if {$level == 1} {
        set nets [list $top]
    } else {
        set nets [list $prefix[expr {$level - 1}]]
    }
    if {$level == 4} {
        lappend nets vssf
    } else {
        lappend nets $prefix$level
    }
    return $nets
}

# Draw one row of a pair of halves P and Q, unit fingers P Q Q P P Q Q P, or with the halves
# swapped so that over two rows each half sees both positions
proc nmos_half::pair_row {name yc p p_nets q q_nets swap} {
    set roles [dict create $p $p_nets $q $q_nets]
    if {$swap} {
        set pattern [list $q $p $p $q $q $p $p $q]
        set slots [mirrored_slots $q_nets R $p_nets L]
    } else {
        set pattern [list $p $q $q $p $p $q $q $p]
        set slots [mirrored_slots $p_nets L $q_nets R]
    }
    row $name $yc vbn $pattern $roles $slots
}

# Swap the sink halves in the second row of a level so A and B see both
proc nmos_half::sink_row {name yc level variant} {
    pair_row $name $yc A [stack_nets gca sa $level] B [stack_nets gcb sb $level] [expr {$variant ne "a"}]
}

# Swap the load halves on even levels, as in the sinks
proc nmos_half::load_row {name yc level} {
    pair_row $name $yc X [stack_nets x lx $level] Y [stack_nets y ly $level] [expr {$level % 2 == 0}]
}

# Draw the steered loads, both levels in one row around a shared centre
proc nmos_half::steered_row {name yc} {
    set roles [dict create X1 {x fx1} X2 {fx1 vssf} Y1 {y fy1} Y2 {fy1 vssf}]
    set slots [dict create x {1.0 L} fx1 {0.5 N} vssf {0.0 B} fy1 {-0.5 N} y {-1.0 R}]
    row $name $yc vcmfb {X1 Y1 X2 Y2 Y2 X2 Y1 X1} $roles $slots
}

# Draw the CMFB replicas' sink, two fingers a level, each level centred on the middle
proc nmos_half::cmfb_sink_row {name yc} {
    set roles [dict create C1 {gcc sc1} C2 {sc1 sc2} C3 {sc2 sc3} C4 {sc3 vssf}]
    set slots [dict create gcc {1.0 L} sc1 {0.5 N} vssf {0.0 B} sc2 {-0.5 N} sc3 {-1.0 N}]
    row $name $yc vbn {C1 C2 C3 C4 C4 C3 C2 C1} $roles $slots
}

# Draw the vcmfb diode, one finger a level, in a short row on the centre line
proc nmos_half::diode_row {name yc} {
    set roles [dict create D1 {vcmfb dc1} D2 {dc1 vssf}]
    set slots [dict create vcmfb {1.0 L} dc1 {0.5 N} vssf {0.0 B}]
    row $name $yc vcmfb {D1 D2} $roles $slots
}

# Draw the whole NMOS half with its lower left corner at (x, y)
proc nmos_half::draw {x y} {
    variable mid
    variable row_pitch
    variable stripe_gap
    variable tap_inner
    variable tap_outer
    variable height
    variable trunk_rows
    variable top_ports
    variable bottom_ports
    draw::origin $x $y
    set trunk_rows [dict create]

    # Stack the sinks from the bottom tap stripe upward, level 4 lowest, the CMFB sink at their centre
    set bottom_stripe 1.0
    set yc [expr {$bottom_stripe + $stripe_gap}]
    foreach level {4 3 2 1} {
        foreach variant {b a} {
            sink_row S$level$variant $yc $level $variant
            set yc [expr {$yc + $row_pitch}]
        }
        if {$level == 3} {
            cmfb_sink_row C $yc
            set yc [expr {$yc + $row_pitch}]
        }
    }
    set middle_stripe [expr {$yc - $row_pitch + $stripe_gap}]

    # Stack the vcmfb diode, the steered row and the fixed loads above the middle stripe
    set yc [expr {$middle_stripe + $stripe_gap}]
    diode_row D $yc
    set yc [expr {$yc + $row_pitch}]
    steered_row F $yc
    foreach level {4 3 2 1} {
        set yc [expr {$yc + $row_pitch}]
        load_row L$level $yc $level
    }
    set top_stripe [expr {$yc + $stripe_gap}]

    # Frame the rows with substrate ties
    foreach stripe [list $bottom_stripe $middle_stripe $top_stripe] {
        tap_stripe $stripe
    }
    tap_column [expr {$mid - $tap_outer}] [expr {$mid - $tap_inner}] $bottom_stripe $top_stripe
    tap_column [expr {$mid + $tap_inner}] [expr {$mid + $tap_outer}] $bottom_stripe $top_stripe

    # Draw the Metal3 trunks and their Via2 drops
    foreach key [dict keys $trunk_rows] {
        lassign $key net side
        set column [column_x $net $side]
        set ys [lsort -real [dict get $trunk_rows $key]]
        set y1 [expr {[lindex $ys 0] - 0.15}]
        set y2 [expr {[lindex $ys end] + 0.15}]
        if {$net in $top_ports} {
            set y2 $height
        }
        if {$net in $bottom_ports} {
            set y1 0.0
        }
        draw::rect metal3 [expr {$column - 0.15}] $y1 [expr {$column + 0.15}] $y2
        foreach y $ys {
            draw::via via2 $column $y
        }
    }

    # Label the stubs; the bottom nets are labelled on the left trunk only
    foreach net {x y gca gcb} side {L R L R} {
        set column [column_x $net $side]
        draw::pin $net metal3 [expr {$column - 0.15}] [expr {$height - 0.5}] [expr {$column + 0.15}] $height
    }
    foreach net {vcmfb vbn vssf gcc} {
        set column [column_x $net L]
        draw::pin $net metal3 [expr {$column - 0.15}] 0.0 [expr {$column + 0.15}] 0.5
    }

    # Bring vss down to the bottom edge from the bottom stripe
    draw::pin vss metal1 [expr {$mid - 0.5}] 0.0 [expr {$mid + 0.5}] [expr {$bottom_stripe + 0.15}]
}

# Join an NMOS stub to a PMOS stub through one Metal2 track in the channel
proc join_stubs {x_low y_low x_high y_high y_track} {
    set h 0.16
    draw::rect m3 [expr {$x_low - $h}] $y_low [expr {$x_low + $h}] [expr {$y_track + $h}]
    draw::rect m3 [expr {$x_high - $h}] [expr {$y_track - $h}] [expr {$x_high + $h}] $y_high
    draw::hline m2 $x_low $x_high $y_track [expr {2 * $h}]
    foreach x [list $x_low $x_high] {
        draw::via via2 $x $y_track
    }
}

# Return the centre x of a labelled stub
proc stub_x {stubs net} {
    foreach stub $stubs {
        lassign $stub name layer x1 y1 x2 y2
        if {$name eq $net} {
            return [expr {($x1 + $x2) / 2.0}]
        }
    }
    error "no stub for $net"
}

# Floor plan: NMOS half at the bottom, the routing channel, PMOS half above, both centred
set nmos_x 8.35
set nmos_top 58.0
set pmos_y 66.0

file mkdir build
cellname create pb_input
load pb_input -silent
units microns

puts "pb_input: drawing the NMOS half"
nmos_half::draw $nmos_x 0.0
units microns
puts "pb_input: drawing the PMOS half"
set stubs [pb_pmos::draw 0.0 $pmos_y 20]
units microns

# Join x, y, gca and gcb across the channel; x and y share one track, gca and gcb the next
puts "pb_input: joining the halves"
draw::origin 0 0
foreach net {x gca gcb y} side {L L R R} track {61.7 63.2 63.2 61.7} {
    set column [nmos_half::column_x $net $side]
    join_stubs [expr {$nmos_x + $column}] $nmos_top [stub_x $stubs $net] $pmos_y $track
}

# Write the layout and the drawn wells
select top cell
puts "pb_input: bounding box [box values] um"
gds write build/pb_input.gds
draw::write_wells pb_input build/pb_input_wells.sp {vss in1p in1n in2p in2n vsrc} $pb_pmos::wells
quit -noprompt
