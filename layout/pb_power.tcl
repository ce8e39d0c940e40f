# pb_power layout

source [file join [file dirname [info script]] primitives.tcl]

# Floor plan: one row of NMOS on the vss tie along the bottom edge, one row of PMOS in an
# n-well under the vdd tap along the top edge, horizontal Metal3 tracks between them and
# vertical Metal2 drops to the ports. Gates are contacted on the channel side only, so each
# source strip runs straight to its rail on Metal1.
set width 95.2
set height 14.0
set nmos_bottom 1.2
set pmos_top 12.6

# Rails and the n-well
set vss_top 0.5
set vdd_bottom 13.15
set vdd_top 13.65
set well_bottom 8.0

# Track heights on Metal3; vssf is 1 um wide over the NMOS row
set vssf_y 1.35
set early_b_y 3.2
set early_y 5.9
set release_y 6.6
set enable_y 7.3
set enable_b_y 8.0
set vcm_y 10.5
set vseed_y 12.45
set drain_join_y 4.0
set port_via_y 9.0

set line 0.3
set pad 0.4

# Columns, left to right. The vsrc line is centred on the cell, and the port lines of each
# pair (gca and gcb, x and y, outp and outn) stand at mirrored positions.
set x_outp 2.48
set x_clamp_x 6.87
set x_clamp_gca 9.87
set x_en 19.34
set x_en_bias 20.94
set x_early 22.74
set x_foot 25.34
set x_valid 27.54
set x_nand 29.34
set x_cap_enb 36.34
set x_vsrc 48.34
set x_vso 51.34
set x_enable 53.74
set x_cap_en 60.34
set x_release 70.34
set x_clamp_gcc 72.34
set x_seed 76.84
set x_vcmfb 81.84
set x_clamp_gcb 85.87
set x_clamp_y 88.87
set x_outn 92.72
set cap_y 5.4

file mkdir build
cellname create pb_power
load pb_power -silent
units microns
draw::origin 0 0

# Place the NMOS row, each active area starting at nmos_bottom
puts "pb_power: placing the NMOS row"
set nmos_flags {topc 1 botc 0 viagate 0}
foreach {name x w source drain} [list \
        MEA1 $x_en 0.5 0 100  MEA3 $x_en_bias 0.5 0 0  MEB1 $x_early 0.3 0 100 \
        MFT $x_foot 4 0 100  MNA1 $x_valid 1 0 100  MNA2 $x_nand 1 0 0 \
        MIB1 $x_enable 0.3 0 100  MIC1 $x_release 0.3 0 100  MKX $x_clamp_x 0.3 100 100 \
        MKY $x_clamp_y 0.3 100 100  MKCG $x_vcmfb 0.3 100 100] {
    draw::device sg13_lv_nmos $name $x [expr {$nmos_bottom + $w / 2.0 + 0.095}] \
        w $w l 0.13 nf 1 m 1 {*}$nmos_flags viasrc $source viadrn $drain
}
units microns

# Place the PMOS row, each active area ending at pmos_top
puts "pb_power: placing the PMOS row"
set pmos_flags {topc 0 botc 1 viagate 0}
foreach {name x w l source drain} [list \
        MEA2 $x_en 0.6 0.2 0 100  MEA4 $x_en_bias 0.6 0.2 0 100  MEB2 $x_early 0.6 0.2 0 100 \
        MNA3 $x_valid 0.6 0.2 0 100  MNA4 $x_nand 0.6 0.2 0 100  MHD $x_vsrc 4 0.2 0 100 \
        MHO $x_vso 4 0.2 0 100  MIB2 $x_enable 0.6 0.2 0 100  MIC2 $x_release 0.6 0.2 0 100 \
        MKGCA $x_clamp_gca 0.3 0.2 0 100  MKGCB $x_clamp_gcb 0.3 0.2 0 100 \
        MKGCC $x_clamp_gcc 0.3 0.2 0 100  MKCW $x_vcmfb 0.3 0.2 100 100] {
    draw::device sg13_lv_pmos $name $x [expr {$pmos_top - $w / 2.0 - 0.03}] \
        w $w l $l nf 1 m 1 {*}$pmos_flags viasrc $source viadrn $drain
}
draw::device sg13_lv_pmos MKCS $x_seed [expr {$pmos_top - 0.53}] w 1 l 2.5 nf 2 m 1 {*}$pmos_flags
draw::device sg13_lv_pmos MKOUTP $x_outp [expr {$pmos_top - 5.03}] w 10 l 0.5 nf 2 m 1 {*}$pmos_flags
draw::device sg13_lv_pmos MKOUTN $x_outn [expr {$pmos_top - 5.03}] w 10 l 0.5 nf 2 m 1 {*}$pmos_flags
units microns

# Place the delay capacitors
puts "pb_power: placing the delay capacitors"
draw::device cap_cmim CENB $x_cap_enb $cap_y w 8 l 8
draw::device cap_cmim CEN $x_cap_en $cap_y w 8 l 8
units microns

# Draw the vss tie along the bottom edge and the vdd tap in the n-well along the top edge
puts "pb_power: drawing the rails"
draw::rect psd 0.3 0.1 [expr {$width - 0.3}] 0.4
draw::rect psc 0.4 0.17 [expr {$width - 0.4}] 0.33
draw::rect m1 0 0 $width $vss_top
draw::rect nwell 0.5 $well_bottom [expr {$width - 0.5}] $height
draw::rect nsd 1.0 13.25 [expr {$width - 1.0}] 13.55
draw::rect nsc 1.1 13.32 [expr {$width - 1.1}] 13.48
draw::rect m1 0 $vdd_bottom $width $vdd_top

# Take the well down around both output clamps
foreach x [list $x_outp $x_outn] {
    draw::rect nwell [expr {$x - 1.6}] 2.2 [expr {$x + 1.6}] $well_bottom
}

# Drop the sources on vss to the tie
foreach {x w} [list $x_en_bias 0.5 $x_early 0.3 $x_foot 4 $x_nand 1 $x_enable 0.3 $x_release 0.3] {
    draw::rect m1 [expr {$x + 0.105}] $vss_top [expr {$x + 0.405}] [expr {$nmos_bottom + $w - 0.07}]
}

# Lift the sources on vdd to the tap
foreach {x w} [list $x_en 0.6 $x_en_bias 0.6 $x_early 0.6 $x_valid 0.6 $x_nand 0.6 $x_vsrc 4 \
                   $x_vso 4 $x_enable 0.6 $x_release 0.6 $x_clamp_gca 0.3 $x_clamp_gcb 0.3 \
                   $x_clamp_gcc 0.3] {
    draw::rect m1 [expr {$x + 0.14}] [expr {$pmos_top - $w + 0.07}] [expr {$x + 0.44}] $vdd_bottom
}

# Lengthen the contact strips of the 0.3 um devices to the minimum Metal1 area
foreach x [list $x_early $x_enable $x_release $x_clamp_x $x_clamp_y $x_vcmfb] {
    draw::rect m1 [expr {$x - 0.405}] 1.0 [expr {$x - 0.105}] [expr {$nmos_bottom + 0.255}]
}
foreach x [list $x_clamp_x $x_clamp_y $x_vcmfb] {
    draw::rect m1 [expr {$x + 0.105}] 1.0 [expr {$x + 0.405}] [expr {$nmos_bottom + 0.255}]
}
foreach x [list $x_clamp_gca $x_clamp_gcb $x_clamp_gcc $x_vcmfb] {
    draw::rect m1 [expr {$x - 0.44}] [expr {$pmos_top - 0.255}] [expr {$x - 0.14}] 12.8
}
draw::rect m1 [expr {$x_vcmfb + 0.14}] [expr {$pmos_top - 0.255}] [expr {$x_vcmfb + 0.44}] 12.8

# Widen every gate contact towards its landing, 0.6 um right of the gate
puts "pb_power: routing the gates"
foreach {x w} [list $x_en 0.5 $x_en_bias 0.5 $x_early 0.3 $x_foot 4 $x_valid 1 $x_nand 1 \
                   $x_enable 0.3 $x_release 0.3 $x_clamp_x 0.3 $x_clamp_y 0.3 $x_vcmfb 0.3] {
    set y [expr {$nmos_bottom + $w + 0.14}]
    draw::rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.75}] [expr {$y + 0.16}]
}
foreach {x w} [list $x_en 0.6 $x_en_bias 0.6 $x_early 0.6 $x_valid 0.6 $x_nand 0.6 $x_vsrc 4 \
                   $x_vso 4 $x_enable 0.6 $x_release 0.6 $x_clamp_gca 0.3 $x_clamp_gcb 0.3 \
                   $x_clamp_gcc 0.3 $x_vcmfb 0.3] {
    set y [expr {$pmos_top - $w - 0.3}]
    draw::rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.75}] [expr {$y + 0.16}]
}

# Join the gates of each NMOS and PMOS pair that share a column
set nmos_pad_low [expr {$nmos_bottom + 0.3 + 0.14}]
set pmos_pad_high [expr {$pmos_top - 0.6 - 0.14}]
foreach {x w} [list $x_en 0.5 $x_en_bias 0.5 $x_early 0.3 $x_valid 1 $x_nand 1 $x_enable 0.3 $x_release 0.3] {
    draw::rect m1 [expr {$x + 0.45}] [expr {$nmos_bottom + $w + 0.14}] [expr {$x + 0.75}] $pmos_pad_high
}

# Land the pair gates: en, en_bias and valid rise to the top edge, the others meet their tracks
foreach x [list $x_en $x_en_bias $x_valid] {
    draw::via via1 [expr {$x + 0.6}] $port_via_y $pad
    draw::vline m2 [expr {$x + 0.6}] $port_via_y [expr {$height - 0.15}] $line
}
foreach {x y} [list $x_early $early_b_y $x_nand $early_y $x_enable $enable_b_y $x_release $enable_b_y] {
    draw::via via1 [expr {$x + 0.6}] $y $pad
    draw::via via2 [expr {$x + 0.6}] $y $pad
}

# Land the single gates on their tracks with a Metal1 line from the contact
foreach {x contact y} [list \
        $x_foot [expr {$nmos_bottom + 4.14}] $early_y \
        $x_clamp_x $nmos_pad_low $enable_b_y \
        $x_clamp_y $nmos_pad_low $enable_b_y \
        $x_vcmfb $nmos_pad_low $early_b_y \
        $x_vsrc [expr {$pmos_top - 4.14}] $enable_b_y \
        $x_vso [expr {$pmos_top - 4.14}] $enable_b_y \
        $x_clamp_gca [expr {$pmos_top - 0.44}] $enable_y \
        $x_clamp_gcb [expr {$pmos_top - 0.44}] $enable_y \
        $x_clamp_gcc [expr {$pmos_top - 0.44}] $enable_y \
        $x_vcmfb [expr {$pmos_top - 0.44}] $enable_y] {
    draw::rect m1 [expr {$x + 0.4}] [expr {min($contact, $y - 0.2)}] [expr {$x + 0.8}] [expr {max($contact, $y + 0.2)}]
    draw::via via1 [expr {$x + 0.6}] $y $pad
    draw::via via2 [expr {$x + 0.6}] $y $pad
}

# Join the output clamps' gate contacts and land them on release from the inner side
foreach {x side} [list $x_outp 1 $x_outn -1] {
    set y [expr {$pmos_top - 10.3}]
    set landing [expr {$x + 1.8 * $side}]
    draw::rect m1 [expr {min($x - 0.67 * $side, $landing + 0.15 * $side)}] $y \
        [expr {max($x - 0.67 * $side, $landing + 0.15 * $side)}] [expr {$y + 0.16}]
    draw::rect m1 [expr {$landing - 0.15}] $y [expr {$landing + 0.15}] [expr {$release_y + 0.15}]
    draw::via via1 $landing $release_y $pad
    draw::via via2 $landing $release_y $pad
}

# Join MKCS's gate contacts and take vbp up to the top edge between its strips
set seed_gate_y [expr {$pmos_top - 1.22}]
draw::rect m1 [expr {$x_seed - 2.67}] [expr {$seed_gate_y - 0.08}] [expr {$x_seed + 2.67}] [expr {$seed_gate_y + 0.08}]
draw::via via1 [expr {$x_seed - 1.44}] $seed_gate_y $pad
draw::vline m2 [expr {$x_seed - 1.44}] $seed_gate_y [expr {$height - 0.15}] $line

# Join the stacked NAND inputs' inner nodes, early_n and nand1, on Metal1
puts "pb_power: routing the drains"
draw::rect m1 [expr {$x_en + 0.2}] [expr {$nmos_bottom + 0.12}] [expr {$x_en_bias - 0.2}] [expr {$nmos_bottom + 0.38}]
draw::rect m1 [expr {$x_valid + 0.2}] [expr {$nmos_bottom + 0.37}] [expr {$x_nand - 0.2}] [expr {$nmos_bottom + 0.63}]

# Run each column's drain line on Metal2; the port columns continue down to the bottom edge
set drain_high [expr {$pmos_top - 0.03}]
foreach {x low} [list $x_en [expr {$nmos_bottom + 0.03}] $x_en_bias [expr {$early_b_y - 0.15}] \
                     $x_early 0 $x_valid 0 $x_nand [expr {$enable_b_y - 0.15}] $x_enable 0 \
                     $x_release 0 $x_clamp_gca 0 $x_clamp_gcb 0 $x_clamp_gcc 0 $x_vcmfb 0] {
    draw::rect m2 [expr {$x - 0.4}] $low [expr {$x - 0.14}] $drain_high
}
foreach x [list $x_clamp_x $x_clamp_y] {
    draw::rect m2 [expr {$x - 0.4}] 0 [expr {$x - 0.14}] [expr {$nmos_bottom + 0.27}]
}
foreach {x y} [list $x_en $early_b_y $x_en_bias $early_b_y $x_early $early_y $x_valid $enable_b_y \
                   $x_nand $enable_b_y $x_enable $enable_y $x_release $release_y] {
    draw::via via2 [expr {$x - 0.27}] $y $pad
}

# Take the header drains down to the bottom edge on 1.1 um lines, vsrc centred on the axis
foreach x [list $x_vsrc $x_vso] {
    draw::rect m2 [expr {$x - 1.29}] 0 [expr {$x - 0.19}] $drain_high
}

# Take the foot switch drain down to the bottom edge and onto the vssf track
draw::rect m2 [expr {$x_foot - 1.255}] 0 [expr {$x_foot - 0.155}] [expr {$nmos_bottom + 3.97}]
draw::via via2 [expr {$x_foot - 0.95}] $vssf_y
draw::via via2 [expr {$x_foot - 0.45}] $vssf_y
foreach x [list $x_clamp_x $x_clamp_y $x_vcmfb] {
    draw::via via2 [expr {$x + 0.255}] $vssf_y 0.3
    draw::rect m2 [expr {$x + 0.105}] 0.9 [expr {$x + 0.405}] [expr {$nmos_bottom + 0.3}]
}
draw::hline m3 [expr {$x_clamp_x + 0.255}] [expr {$x_clamp_y + 0.255}] $vssf_y 1.0

# Take MKCS's source down to early and join its drains to MKCW's source on the vseed bar
draw::vline m2 $x_seed $early_y [expr {$pmos_top - 0.5}] 0.2
draw::via via2 $x_seed $early_y $pad
foreach x [list [expr {$x_seed - 2.88}] [expr {$x_seed + 2.88}] [expr {$x_vcmfb + 0.29}]] {
    draw::via via2 $x $vseed_y $pad
}
draw::hline m3 [expr {$x_seed - 2.88}] [expr {$x_vcmfb + 0.29}] $vseed_y $line

# Join each output clamp's drains over the device, drop the outer one to the bottom edge
# and lift the source to vcm
foreach {x side} [list $x_outp -1 $x_outn 1] {
    foreach strip {-0.88 0.88} {
        draw::via via2 [expr {$x + $strip}] $drain_join_y $pad
    }
    draw::hline m3 [expr {$x - 0.88}] [expr {$x + 0.88}] $drain_join_y $line
    draw::rect m2 [expr {$x + 0.88 * $side - 0.15}] 0 [expr {$x + 0.88 * $side + 0.15}] 3.0
    draw::rect m2 [expr {$x - 0.1}] [expr {$pmos_top - 0.5}] [expr {$x + 0.1}] $height
    draw::via via2 $x $vcm_y $pad
}

# Run the long tracks
puts "pb_power: running the tracks"
draw::hline m3 [expr {$x_en - 0.27}] [expr {$x_vcmfb + 0.6}] $early_b_y $line
draw::hline m3 [expr {$x_early - 0.27}] $x_seed $early_y $line
draw::hline m3 [expr {$x_outp + 1.8}] [expr {$x_outn - 1.8}] $release_y $line
draw::hline m3 [expr {$x_clamp_gca + 0.6}] [expr {$x_clamp_gcb + 0.6}] $enable_y $line
draw::hline m3 [expr {$x_clamp_x + 0.6}] [expr {$x_clamp_y + 0.6}] $enable_b_y $line
draw::hline m3 $x_outp $x_outn $vcm_y $line

# Wire each capacitor: the bottom plate through a Metal5 tab and a via stack to its rail, the
# top plate over TopMetal1 to a Metal5 island clear of the bottom plate, then down to its track
puts "pb_power: wiring the capacitors"
foreach {x rail_y tab_y1 tab_y2 track_y} [list \
        $x_cap_enb 13.4 [expr {$cap_y + 4.1}] $vdd_top $enable_b_y \
        $x_cap_en 0.25 0 [expr {$cap_y - 4.1}] $enable_y] {
    set tab_x [expr {$x - 3.5}]
    draw::rect m5 [expr {$tab_x - 0.5}] $tab_y1 [expr {$tab_x + 0.5}] $tab_y2
    foreach type {via1 via2 via3 via4} {
        draw::via $type $tab_x $rail_y $pad
    }
    draw::rect m5 [expr {$x + 5.8}] [expr {$track_y - 0.9}] [expr {$x + 8.0}] [expr {$track_y + 0.9}]
    draw::rect via5 [expr {$x + 6.04}] [expr {$track_y - 0.31}] [expr {$x + 6.66}] [expr {$track_y + 0.31}]
    draw::rect m6 [expr {$x + 2.5}] [expr {$track_y - 1.0}] [expr {$x + 7.2}] [expr {$track_y + 1.0}]
    draw::via via4 [expr {$x + 7.5}] $track_y $pad
    draw::via via3 [expr {$x + 7.5}] $track_y $pad
}

# Label the ports: shared nets on the top edge, the channel's own on the bottom edge
puts "pb_power: labelling the ports"
set top [expr {$height - 0.5}]
draw::pin en m2 [expr {$x_en + 0.45}] $top [expr {$x_en + 0.75}] $height 1
draw::pin en_bias m2 [expr {$x_en_bias + 0.45}] $top [expr {$x_en_bias + 0.75}] $height 2
draw::pin valid m2 [expr {$x_valid + 0.45}] $top [expr {$x_valid + 0.75}] $height 3
draw::pin vbp m2 [expr {$x_seed - 1.59}] $top [expr {$x_seed - 1.29}] $height 4
draw::pin vsrc m2 [expr {$x_vsrc - 1.29}] 0 [expr {$x_vsrc - 0.19}] 0.5 5
draw::pin vso m2 [expr {$x_vso - 1.29}] 0 [expr {$x_vso - 0.19}] 0.5 6
draw::pin vssf m2 [expr {$x_foot - 1.255}] 0 [expr {$x_foot - 0.155}] 0.5 7
draw::pin gca m2 [expr {$x_clamp_gca - 0.4}] 0 [expr {$x_clamp_gca - 0.14}] 0.5 8
draw::pin gcb m2 [expr {$x_clamp_gcb - 0.4}] 0 [expr {$x_clamp_gcb - 0.14}] 0.5 9
draw::pin gcc m2 [expr {$x_clamp_gcc - 0.4}] 0 [expr {$x_clamp_gcc - 0.14}] 0.5 10
draw::pin x m2 [expr {$x_clamp_x - 0.4}] 0 [expr {$x_clamp_x - 0.14}] 0.5 11
draw::pin y m2 [expr {$x_clamp_y - 0.4}] 0 [expr {$x_clamp_y - 0.14}] 0.5 12
draw::pin vcmfb m2 [expr {$x_vcmfb - 0.4}] 0 [expr {$x_vcmfb - 0.14}] 0.5 13
draw::pin outp m2 [expr {$x_outp - 1.03}] 0 [expr {$x_outp - 0.73}] 0.5 14
draw::pin outn m2 [expr {$x_outn + 0.73}] 0 [expr {$x_outn + 1.03}] 0.5 15
draw::pin vcm m2 [expr {$x_outp - 0.15}] $top [expr {$x_outp + 0.15}] $height 16
set vdd_x [expr {$x_vsrc - 2.6}]
draw::via via1 $vdd_x 13.4 $pad
draw::pin vdd m2 [expr {$vdd_x - 0.15}] 13.25 [expr {$vdd_x + 0.15}] $height 17
draw::pin vss m1 0 0 1.0 $vss_top 18
draw::pin early m2 [expr {$x_early - 0.4}] 0 [expr {$x_early - 0.14}] 0.5 19
draw::pin enable m2 [expr {$x_enable - 0.4}] 0 [expr {$x_enable - 0.14}] 0.5 20
draw::pin enable_b m2 [expr {$x_valid - 0.4}] 0 [expr {$x_valid - 0.14}] 0.5 21
draw::pin release m2 [expr {$x_release - 0.4}] 0 [expr {$x_release - 0.14}] 0.5 22

# Write the layout
select top cell
puts "pb_power: bounding box [box values] um"
gds write build/pb_power.gds
quit -noprompt
