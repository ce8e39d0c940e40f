# pb_biasctl layout

source [file join [file dirname [info script]] primitives.tcl]

# Floor plan: an NMOS band between two substrate stripes, one well on vdd above it, the
# enable buffer and switches on the left, the valid inverter and clamps on the right, and
# both capacitors on Metal5 over the detector and the pull-up chain
set pitch 11.0
set x0 12.0
set row_y 2.45
set stripe_y 4.75
set chain_low 5.7
set chain_high 6.7
set rail_y 7.5
set tap_y 9.2
set well_y 5.2
set well_top 9.62
set left_well_y 3.9
set left_well_x 11.0
set right_edge 100.8
set tie_x 11.55

# Horizontal tracks: early_b and early on Metal3 over the well, valid on Metal3 over the NMOS band
set early_b_y 7.6
set early_y 8.55
set valid_y 3.2
set vbn_y 0.92
set vssb_y 2.0
set sense_y 1.6
set enable_y 3.5
set ibias_y 6.6

# Left columns
set inv_a_x 1.6
set inv_b_x 3.8
set clamp_x 6.0
set foot_x 8.0
set switch_x 10.0
set nmos_y 2.2
set pmos_y 4.9
set foot_y 1.9
set switch_y 6.6

# Right columns
set mds_x 90.5
set sense_x 91.0
set mdr_x 92.5
set inv_v_x 95.0
set mkvbp_x 97.5
set mkvrc_x 99.8

# Capacitors, each given by the lower left corner of its Metal5 plate
set cva_x 66.0
set cva_y 0.0
set cdc_x 79.2
set cdc_y 2.4

set pad 0.32
set stack_pad 0.4

file mkdir build
cellname create pb_biasctl
load pb_biasctl -silent
units microns
draw::origin 0 0

# Place the enable buffer, the vbn clamp and the foot switch in the NMOS band
puts "pb_biasctl: placing the left columns"
draw::device sg13_lv_nmos nmos_MEA1 $inv_a_x $nmos_y w 0.5 l 0.13 nf 1 m 1 \
    topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
draw::device sg13_lv_nmos nmos_MEB1 $inv_b_x $nmos_y w 0.3 l 0.13 nf 1 m 1 \
    topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
draw::device sg13_lv_nmos nmos_MCN $clamp_x $nmos_y w 0.3 l 0.13 nf 1 m 1 \
    topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
draw::device sg13_lv_nmos nmos_MFT $foot_x $foot_y w 2 l 0.13 nf 1 m 1 \
    topc 1 botc 0 viasrc 0 viadrn 0 viagate 0

# Place the enable buffer's PMOS and the bias switch in the well, gate contacts facing down
draw::device sg13_lv_pmos pmos_MEA2 $inv_a_x $pmos_y w 0.6 l 0.2 nf 1 m 1 \
    topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
draw::device sg13_lv_pmos pmos_MEB2 $inv_b_x $pmos_y w 0.6 l 0.2 nf 1 m 1 \
    topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
draw::device sg13_lv_pmos pmos_MSW $switch_x $switch_y w 4 l 0.5 nf 1 m 1 \
    topc 0 botc 1 viasrc 0 viadrn 0 viagate 0

# Place the detector row (dummy, MDU4, MDU3, MDU2, MDU1, dummy), tying the dummies to the stripe
puts "pb_biasctl: drawing the detector row"
foreach position {0 5} {
    set xc [expr {$x0 + ($position + 0.5) * $pitch}]
    draw::device sg13_lv_nmos nmos_dummy$position $xc $row_y w 2.5 l 10 nf 1 m 1 \
        topc 1 botc 1 viasrc 0 viadrn 0 viagate 0
    draw::rect metal1 [expr {$xc - 5.32}] [expr {$row_y - 1.18}] [expr {$xc - 5.06}] [expr {$row_y + 1.67}]
    draw::rect metal1 [expr {$xc + 5.06}] [expr {$row_y - 1.18}] [expr {$xc + 5.32}] [expr {$row_y + 1.67}]
    draw::rect metal1 [expr {$xc - 5.32}] [expr {$row_y + 1.39}] [expr {$xc + 5.32}] [expr {$row_y + 1.67}]
    draw::rect metal1 [expr {$xc - 0.5}] [expr {$row_y + 1.39}] [expr {$xc + 0.5}] $stripe_y
}
foreach position {1 2 3 4} name {MDU4 MDU3 MDU2 MDU1} {
    set xc [expr {$x0 + ($position + 0.5) * $pitch}]
    draw::device sg13_lv_nmos nmos_$name $xc $row_y w 2.5 l 10 nf 1 m 1 \
        topc 1 botc 1 viasrc 0 viadrn 0 viagate 0
}

# Chain the units drain to source on Metal1 and strap their gates (vbn)
foreach position {1 2 3} {
    set xc [expr {$x0 + ($position + 0.5) * $pitch}]
    draw::hline metal1 [expr {$xc + 5.19}] [expr {$xc + $pitch - 5.19}] $row_y 0.28
}
set gate_x1 [expr {$x0 + 1.5 * $pitch - 4.98}]
set gate_x2 [expr {$x0 + 4.5 * $pitch + 4.98}]
foreach end {1 -1} {
    draw::hline metal1 [expr {$gate_x1 + 0.14}] [expr {$gate_x2 - 0.14}] [expr {$row_y + $end * 1.53}] 0.28
}

# Draw the substrate stripes, the bottom one edge to edge and the top one under the chain
puts "pb_biasctl: drawing the substrate ties and the well"
set stripe_x1 11.3
set stripe_x2 89.0
draw::rect psd 0 0 $right_edge 0.3
draw::rect psc 0.07 0.07 [expr {$right_edge - 0.07}] 0.23
draw::rect metal1 0 0 $right_edge 0.3
draw::rect psd $stripe_x1 [expr {$stripe_y - 0.15}] $stripe_x2 [expr {$stripe_y + 0.15}]
draw::rect psc [expr {$stripe_x1 + 0.07}] [expr {$stripe_y - 0.08}] [expr {$stripe_x2 - 0.07}] [expr {$stripe_y + 0.08}]
draw::rect metal1 $stripe_x1 [expr {$stripe_y - 0.15}] $stripe_x2 [expr {$stripe_y + 0.15}]

# Draw one well on vdd with its tap, reaching down on the left for the enable buffer and the bias switch
draw::rect nwell 0 $well_y $right_edge $well_top
draw::rect nwell 0 $left_well_y $left_well_x $well_y
draw::rect nsd 0.3 [expr {$tap_y - 0.18}] [expr {$right_edge - 0.3}] [expr {$tap_y + 0.18}]
draw::rect metal1 0.35 [expr {$tap_y - 0.13}] [expr {$right_edge - 0.35}] [expr {$tap_y + 0.13}]
draw::rect nsc 0.4 [expr {$tap_y - 0.08}] [expr {$right_edge - 0.4}] [expr {$tap_y + 0.08}]

# Place the pull-up chain, MDP8 to MDP14 left to right on the lower row and MDP7 to MDP1 above
puts "pb_biasctl: drawing the pull-up chain"
for {set column 0} {$column < 7} {incr column} {
    set xc [expr {$x0 + ($column + 0.5) * $pitch}]
    draw::device sg13_lv_pmos pmos_MDP[expr {8 + $column}] $xc $chain_low w 0.15 l 10 nf 1 m 1 \
        topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
    draw::device sg13_lv_pmos pmos_MDP[expr {7 - $column}] $xc $chain_high w 0.15 l 10 nf 1 m 1 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0

    # Tie the gates to vss: the lower row down onto the stripe, the upper row up to its rail
    draw::rect metal1 [expr {$xc - 4.98}] $stripe_y [expr {$xc + 4.98}] [expr {$chain_low - 0.225}]
    draw::rect metal1 [expr {$xc - 4.98}] [expr {$chain_high + 0.225}] [expr {$xc + 4.98}] $rail_y

    # Join each device to the next one in its row
    if {$column < 6} {
        foreach y [list $chain_low $chain_high] {
            draw::hline metal1 [expr {$xc + 5.22}] [expr {$xc + $pitch - 5.22}] $y 0.16
        }
    }
}
set chain_x1 [expr {$x0 + 0.5 * $pitch}]
set chain_x2 [expr {$x0 + 6.5 * $pitch}]

# Turn the chain at its left end, and tie the upper rail down to both stripes beside the turn
draw::rect metal1 [expr {$chain_x1 - 5.35}] [expr {$chain_low - 0.08}] [expr {$chain_x1 - 5.09}] [expr {$chain_high + 0.08}]
draw::rect metal1 [expr {$tie_x - 0.15}] [expr {$rail_y - 0.15}] [expr {$chain_x2 + 4.98}] [expr {$rail_y + 0.15}]
draw::rect metal1 [expr {$tie_x - 0.15}] 0.3 [expr {$tie_x + 0.15}] [expr {$rail_y + 0.15}]

# Place MDS at the top of the chain, its pads level with the upper row
draw::device sg13_lv_pmos pmos_MDS $mds_x [expr {$chain_high + 0.03}] w 0.15 l 0.2 nf 1 m 1 \
    topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
draw::hline metal1 [expr {$chain_x2 + 5.22}] [expr {$mds_x - 0.32}] $chain_high 0.16

# Place the valid inverter, the sense reset and the rail clamps
puts "pb_biasctl: placing the right columns"
draw::device sg13_lv_pmos pmos_MDR $mdr_x [expr {$chain_low + 0.03}] w 0.3 l 0.2 nf 1 m 1 \
    topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
draw::device sg13_lv_nmos nmos_MVA1 $inv_v_x 3.0 w 1 l 0.13 nf 1 m 1 \
    topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
draw::device sg13_lv_pmos pmos_MVA2 $inv_v_x 6.2 w 0.6 l 0.2 nf 1 m 1 \
    topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
draw::device sg13_lv_pmos pmos_MKVBP $mkvbp_x 7.2 w 0.3 l 0.2 nf 1 m 1 \
    topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
draw::device sg13_lv_pmos pmos_MKVRC $mkvrc_x 7.2 w 0.3 l 0.2 nf 1 m 1 \
    topc 0 botc 1 viasrc 0 viadrn 0 viagate 0

# Place the capacitors, CVA (valid over vss) and CDC (sense over vdd)
puts "pb_biasctl: placing the capacitors"
draw::device cap_cmim cap_CVA [expr {$cva_x + 4.6}] [expr {$cva_y + 4.6}] w 8 l 8
draw::device cap_cmim cap_CDC [expr {$cdc_x + 3.6}] [expr {$cdc_y + 3.6}] w 6 l 6
units microns

# Wire the enable buffer, sources to the rails and drains joined beside each column
puts "pb_biasctl: wiring the enable buffer"
foreach x [list $inv_a_x $inv_b_x $clamp_x] {
    draw::rect metal1 [expr {$x - 0.385}] 0.3 [expr {$x - 0.125}] [expr {$nmos_y - 0.1}]
}
draw::rect metal1 [expr {$foot_x - 0.385}] 0.3 [expr {$foot_x - 0.125}] [expr {$foot_y}]
foreach x [list $inv_a_x $inv_b_x] {
    draw::rect metal1 [expr {$x - 0.42}] [expr {$pmos_y + 0.2}] [expr {$x - 0.16}] [expr {$tap_y + 0.13}]
}
set early_b_x [expr {$inv_a_x + 0.9}]
set early_x [expr {$inv_b_x + 0.8}]
foreach x [list $inv_a_x $inv_b_x] drain [list $early_b_x $early_x] top [list $early_b_y $early_y] {
    draw::rect metal1 [expr {$x + 0.125}] [expr {$nmos_y - 0.175}] $drain [expr {$nmos_y - 0.015}]
    draw::rect metal1 [expr {$x + 0.16}] [expr {$pmos_y + 0.02}] $drain [expr {$pmos_y + 0.18}]
    draw::vline metal1 $drain [expr {$nmos_y - 0.1}] $top 0.26
    draw::via via1 $drain $top $stack_pad
    draw::via via2 $drain $top $stack_pad
}

# Join each inverter's gates
foreach x [list $inv_a_x $inv_b_x] {
    draw::rect metal1 [expr {$x - 0.13}] [expr {$nmos_y + 0.3}] [expr {$x + 0.13}] [expr {$pmos_y - 0.41}]
}

# Feed en_bias to the first gate pair from the left edge
draw::via via1 $inv_a_x $enable_y $pad
draw::hline metal2 0.16 $inv_a_x $enable_y 0.32

# Take early_b to the second gate pair, the vbn clamp and the bias switch
draw::hline metal1 $early_b_x $inv_b_x $enable_y 0.26
draw::via via1 $inv_b_x $enable_y $pad
draw::hline metal2 $inv_b_x $switch_x $enable_y 0.32
draw::rect metal1 [expr {$clamp_x - 0.13}] [expr {$nmos_y + 0.3}] [expr {$clamp_x + 0.13}] [expr {$enable_y + 0.16}]
draw::via via1 $clamp_x $enable_y $pad
draw::rect metal1 [expr {$switch_x - 0.13}] [expr {$enable_y - 0.16}] [expr {$switch_x + 0.13}] [expr {$switch_y - 2.11}]
draw::via via1 $switch_x $enable_y $pad

# Take early to the foot switch gate
draw::hline metal1 $early_x $foot_x 4.0 0.26
draw::rect metal1 [expr {$foot_x - 0.13}] [expr {$foot_y + 1.1}] [expr {$foot_x + 0.13}] 4.0

# Take vbn from the clamp's drain along Metal2 to the detector's gate strap
draw::rect metal1 [expr {$clamp_x + 0.125}] $vbn_y [expr {$clamp_x + 0.385}] [expr {$nmos_y - 0.015}]
draw::via via1 [expr {$clamp_x + 0.255}] $vbn_y $pad
set vbn_x [expr {$gate_x1 + 0.5}]
draw::hline metal2 [expr {$clamp_x + 0.255}] [expr {$vbn_x + 0.1}] $vbn_y 0.26
draw::via via1 $vbn_x [expr {$row_y - 1.53}]

# Take vssb from the foot switch's drain to MDU4's source
set mdu4_source [expr {$x0 + 1.5 * $pitch - 5.19}]
draw::via via1 [expr {$foot_x + 0.255}] $vssb_y
draw::hline metal2 [expr {$foot_x + 0.155}] [expr {$mdu4_source + 0.1}] $vssb_y 0.26
draw::via via1 $mdu4_source $vssb_y

# Feed ibias from the left edge to the bias switch and take ibias_int down to the bottom edge
puts "pb_biasctl: wiring the bias switch"
draw::via via1 [expr {$switch_x - 0.44}] $ibias_y
draw::hline metal2 0.16 [expr {$switch_x - 0.34}] $ibias_y 0.32
set ibias_int_x [expr {$switch_x + 0.44}]
draw::via via1 $ibias_int_x 5.0
draw::via via2 $ibias_int_x 5.0 $stack_pad
draw::vline metal3 $ibias_int_x 0.15 5.0 0.3

# Run the port stubs of vssb and vbn on Metal3 down to the bottom edge
set vssb_x 11.9
draw::via via2 $vssb_x $vssb_y $pad
draw::vline metal3 $vssb_x 0.15 $vssb_y 0.3
set vbn_port_x [expr {$vbn_x - 1.0}]
draw::via via2 $vbn_port_x $vbn_y $pad
draw::vline metal3 $vbn_port_x 0.15 $vbn_y 0.3

# Run early_b and early along the well on Metal3
draw::hline metal3 $early_b_x $mds_x $early_b_y 0.3
draw::hline metal3 $early_x $mkvrc_x $early_y 0.3

# Join sense: MDU1's drain, MDP14's drain, MDR's drain and the valid inverter's gates
puts "pb_biasctl: wiring the sense node and the valid inverter"
set mdu1_drain [expr {$x0 + 4.5 * $pitch + 5.19}]
draw::via via1 $mdu1_drain $sense_y
draw::hline metal2 [expr {$mdu1_drain - 0.1}] $sense_x $sense_y 0.26
draw::vline metal2 $sense_x $sense_y $chain_low 0.26
draw::via via1 $sense_x $chain_low $pad
draw::hline metal1 [expr {$chain_x2 + 5.22}] [expr {$mdr_x - 0.29}] $chain_low 0.16
draw::hline metal2 $sense_x $inv_v_x 4.6 0.26
draw::via via1 $inv_v_x 4.6 $pad
draw::rect metal1 [expr {$inv_v_x - 0.13}] 3.55 [expr {$inv_v_x + 0.13}] [expr {6.2 - 0.41}]

# Wire MDS, its gate up to early_b and its source right and up to the tap
draw::vline metal1 $mds_x [expr {$chain_high + 0.42}] $early_b_y 0.26
draw::via via1 $mds_x $early_b_y $stack_pad
draw::via via2 $mds_x $early_b_y $stack_pad
draw::hline metal1 [expr {$mds_x + 0.32}] [expr {$mds_x + 0.9}] $chain_high 0.16
draw::vline metal1 [expr {$mds_x + 0.9}] $chain_high $tap_y 0.26

# Wire MDR, its gate up to early and its source right and up to the tap
draw::vline metal1 $mdr_x [expr {$chain_low + 0.42}] $early_y 0.26
draw::via via1 $mdr_x $early_y $stack_pad
draw::via via2 $mdr_x $early_y $stack_pad
draw::hline metal1 [expr {$mdr_x + 0.29}] [expr {$mdr_x + 0.8}] $chain_low 0.16
draw::vline metal1 [expr {$mdr_x + 0.8}] $chain_low $tap_y 0.26

# Wire the valid inverter, MVA1's source down, MVA2's source up and the drains joined on the right
draw::rect metal1 [expr {$inv_v_x - 0.385}] 0.3 [expr {$inv_v_x - 0.125}] 3.0
draw::rect metal1 [expr {$inv_v_x - 0.42}] 6.3 [expr {$inv_v_x - 0.16}] [expr {$tap_y + 0.13}]
set valid_x [expr {$inv_v_x + 0.9}]
draw::hline metal1 [expr {$inv_v_x + 0.255}] $valid_x 2.6 0.16
draw::hline metal1 [expr {$inv_v_x + 0.29}] $valid_x 6.23 0.16
draw::vline metal1 $valid_x 2.6 6.23 0.26
draw::via via1 $valid_x $valid_y $stack_pad
draw::via via2 $valid_x $valid_y $stack_pad

# Wire MKVBP, its source left and up to the tap, its gate up to early, its drain down to the vbp stub
set vbp_y 5.0
draw::hline metal1 [expr {$mkvbp_x - 0.8}] [expr {$mkvbp_x - 0.29}] 7.17 0.16
draw::vline metal1 [expr {$mkvbp_x - 0.8}] 7.17 $tap_y 0.26
draw::vline metal1 $mkvbp_x 7.59 $early_y 0.26
draw::via via1 $mkvbp_x $early_y $stack_pad
draw::via via2 $mkvbp_x $early_y $stack_pad
draw::rect metal1 [expr {$mkvbp_x + 0.16}] $vbp_y [expr {$mkvbp_x + 0.42}] 7.25
draw::via via1 [expr {$mkvbp_x + 0.29}] $vbp_y $pad
draw::hline metal2 [expr {$mkvbp_x + 0.29}] [expr {$right_edge - 0.13}] $vbp_y 0.26

# Wire MKVRC, its source up to early, its gate down to valid, its drain up to the vrc stub
set vrc_y 7.8
draw::rect metal1 [expr {$mkvrc_x - 0.42}] 7.15 [expr {$mkvrc_x - 0.16}] $early_y
draw::via via1 [expr {$mkvrc_x - 0.29}] $early_y $stack_pad
draw::via via2 [expr {$mkvrc_x - 0.29}] $early_y $stack_pad
draw::rect metal1 [expr {$mkvrc_x - 0.13}] $valid_y [expr {$mkvrc_x + 0.13}] 6.94
draw::via via1 $mkvrc_x $valid_y $stack_pad
draw::via via2 $mkvrc_x $valid_y $stack_pad
draw::rect metal1 [expr {$mkvrc_x + 0.16}] 7.15 [expr {$mkvrc_x + 0.42}] $vrc_y
draw::via via1 [expr {$mkvrc_x + 0.29}] $vrc_y $pad
draw::hline metal2 [expr {$mkvrc_x + 0.29}] [expr {$right_edge - 0.13}] $vrc_y 0.26

# Run valid along Metal3 from CVA's top plate to the right edge
set cva_tap_x [expr {$cva_x + 9.2 + 2.9}]
draw::hline metal3 $cva_tap_x [expr {$right_edge - 0.15}] $valid_y 0.3

# Take each top plate out to a Metal5 island: TopMetal1, TopVia1, then the via stack down
puts "pb_biasctl: wiring the capacitors"
foreach {edge y stack} [list [expr {$cva_x + 9.2}] $valid_y {via4 via3} \
                            [expr {$cdc_x + 7.2}] $chain_low {via4 via3 via2 via1}] {
    draw::rect m6 [expr {$edge - 3.2}] [expr {$y - 1.0}] [expr {$edge + 2.6}] [expr {$y + 1.0}]
    draw::rect via5 [expr {$edge + 1.44}] [expr {$y - 0.31}] [expr {$edge + 2.06}] [expr {$y + 0.31}]
    draw::rect m5 [expr {$edge + 1.2}] [expr {$y - 0.9}] [expr {$edge + 3.4}] [expr {$y + 0.9}]
    foreach via $stack {
        draw::via $via [expr {$edge + 2.9}] $y 0.4
    }
}

# Take each bottom plate down to its rail through the plate's margin
foreach {x y} [list [expr {$cva_x + 4.6}] 0.2 [expr {$cdc_x + 3.6}] $tap_y] {
    foreach via {via4 via3 via2 via1} {
        draw::via $via $x $y $stack_pad
    }
}

# Label the ports: en_bias and ibias on the left edge, ibias_int, vbn and vssb on the bottom
# edge, valid, vbp and vrc on the right edge, vdd and vss on the tap and the substrate rail
puts "pb_biasctl: labelling ports"
draw::pin en_bias metal2 0 [expr {$enable_y - 0.16}] 0.5 [expr {$enable_y + 0.16}] 1
draw::pin ibias metal2 0 [expr {$ibias_y - 0.16}] 0.5 [expr {$ibias_y + 0.16}] 2
draw::pin ibias_int metal3 [expr {$ibias_int_x - 0.15}] 0 [expr {$ibias_int_x + 0.15}] 0.5 3
draw::pin vbn metal3 [expr {$vbn_port_x - 0.15}] 0 [expr {$vbn_port_x + 0.15}] 0.5 4
draw::pin vbp metal2 [expr {$right_edge - 0.5}] [expr {$vbp_y - 0.13}] $right_edge [expr {$vbp_y + 0.13}] 5
draw::pin vrc metal2 [expr {$right_edge - 0.5}] [expr {$vrc_y - 0.13}] $right_edge [expr {$vrc_y + 0.13}] 6
draw::pin valid metal3 [expr {$right_edge - 0.5}] [expr {$valid_y - 0.15}] $right_edge [expr {$valid_y + 0.15}] 7
draw::pin vssb metal3 [expr {$vssb_x - 0.15}] 0 [expr {$vssb_x + 0.15}] 0.5 8
draw::pin vdd metal1 20.0 [expr {$tap_y - 0.13}] 21.0 [expr {$tap_y + 0.13}] 9
draw::pin vss metal1 20.0 0 21.0 0.3 10

select top cell
puts "pb_biasctl: bounding box [box values] um"
gds write build/pb_biasctl.gds
quit -noprompt
