# pb_bias layout

source [file join [file dirname [info script]] primitives.tcl]

# Floor plan, bottom to top: driver replica rows, mirror rows, PMOS row
set x0 3.2
set pitch 11.0
set y_d2 2.75
set y_d1 7.15
set y_mirror {22.85 19.25 15.65 12.05}
set y_p 29.11

# Trunk columns: P mirror nets on the left, B mirror nets and vbn on the right
set col_pn13 [expr {$x0 - 1.2}]
set col_pn2 [expr {$x0 - 2.0}]
set col_vbp [expr {$x0 - 2.8}]
set col_bn13 [expr {$x0 + 56.2}]
set col_bn2 [expr {$x0 + 57.0}]
set col_vbn [expr {$x0 + 57.8}]
set col_vbpc [expr {$x0 + 58.6}]
set col_vrc [expr {$x0 + 66.5}]
set col_vdd [expr {$x0 + 67.5}]
set right_edge [expr {$x0 + 69.0}]

file mkdir build
cellname create pb_bias
load pb_bias -silent
units microns
draw::origin 0 0

# Mirror rows: one level of MPN (P, two fingers) and MBN (B, one finger) a row, P B P between dummies
puts "pb_bias: drawing the mirror rows"
set p_nets {{vbp pn1} {pn1 pn2} {pn2 pn3} {pn3 vssf}}
set b_nets {{vbpc bn1} {bn1 bn2} {bn2 bn3} {bn3 vssf}}
set column [dict create vbp $col_vbp pn1 $col_pn13 pn2 $col_pn2 pn3 $col_pn13 vssf $col_pn2 \
                vbpc $col_vbpc bn1 $col_bn13 bn2 $col_bn2 bn3 $col_bn13]
set trunk [dict create]

foreach y $y_mirror level {1 2 3 4} pnets $p_nets bnets $b_nets {
    lassign $pnets p_drain p_source
    lassign $bnets b_drain b_source

    # Place the dummies and tie them to the tap columns
    foreach position {0 4} side {-1 1} {
        set xc [expr {$x0 + ($position + 0.5) * $pitch}]
        draw::device sg13_lv_nmos nmos_dummy${level}_$position $xc $y w 2.5 l 10 nf 1 m 1 \
            topc 1 botc 1 viasrc 0 viadrn 0 viagate 0
        draw::rect metal1 [expr {$xc - 5.32}] [expr {$y - 1.18}] [expr {$xc - 5.06}] [expr {$y + 1.67}]
        draw::rect metal1 [expr {$xc + 5.06}] [expr {$y - 1.18}] [expr {$xc + 5.32}] [expr {$y + 1.67}]
        draw::rect metal1 [expr {$xc - 5.32}] [expr {$y + 1.39}] [expr {$xc + 5.32}] [expr {$y + 1.67}]
        if {$side < 0} {
            draw::rect metal1 [expr {$x0 - 0.6}] [expr {$y - 0.14}] [expr {$xc - 5.06}] [expr {$y + 0.14}]
        } else {
            draw::rect metal1 [expr {$xc + 5.06}] [expr {$y - 0.14}] [expr {$x0 + 55.6}] [expr {$y + 0.14}]
        }
    }

    # Place P, B and the mirrored P
    foreach position {1 2 3} device {P B P} {
        set xc [expr {$x0 + ($position + 0.5) * $pitch}]
        draw::device sg13_lv_nmos nmos_${device}${level}_$position $xc $y w 2.5 l 10 nf 1 m 1 \
            topc 1 botc 1 viasrc 0 viadrn 0 viagate 0
        draw::via via1 $xc [expr {$y + 1.53}]
    }

    # Drop the strips onto the tracks: P drain +1.0, P source +0.5, B drain -0.5, B source -1.0
    draw::via via1 [expr {$x0 + 11.31}] [expr {$y + 1.0}]
    draw::via via1 [expr {$x0 + 21.69}] [expr {$y + 0.5}]
    draw::via via1 [expr {$x0 + 33.31}] [expr {$y + 0.5}]
    draw::via via1 [expr {$x0 + 43.69}] [expr {$y + 1.0}]
    draw::via via1 [expr {$x0 + 22.31}] [expr {$y - 0.5}]
    draw::via via1 [expr {$x0 + 32.69}] [expr {$y - 1.0}]

    # Run the P tracks out to the left, the B tracks out to the right
    draw::hline metal2 [dict get $column $p_drain] [expr {$x0 + 43.79}] [expr {$y + 1.0}] 0.26
    draw::hline metal2 [dict get $column $p_source] [expr {$x0 + 43.79}] [expr {$y + 0.5}] 0.26
    if {$b_source eq "vssf"} {
        draw::hline metal2 $col_pn2 [expr {$x0 + 32.79}] [expr {$y - 1.0}] 0.26
    } else {
        draw::hline metal2 [expr {$x0 + 22.21}] [dict get $column $b_source] [expr {$y - 1.0}] 0.26
    }
    draw::hline metal2 [expr {$x0 + 22.21}] [dict get $column $b_drain] [expr {$y - 0.5}] 0.26
    foreach net [list $p_drain $p_source $b_drain $b_source] offset {1.0 0.5 -0.5 -1.0} {
        set x [dict get $column $net]
        if {$net eq "vssf"} {
            set x $col_pn2
        }
        draw::via via2 $x [expr {$y + $offset}] 0.32
        dict lappend trunk $net [expr {$y + $offset}]
    }

    # Strap the gates on Metal1 and carry them to the vbn trunk on Metal2
    foreach end {1 -1} {
        draw::hline metal1 [expr {$x0 + 11.52}] [expr {$x0 + 43.48}] [expr {$y + $end * 1.53}] 0.28
    }
    draw::hline metal2 [expr {$x0 + 16.3}] $col_vbn [expr {$y + 1.53}] 0.28
    draw::via via2 $col_vbn [expr {$y + 1.53}] 0.32
}

# Frame the mirror rows with substrate ties on vss
set top_stripe [expr {[lindex $y_mirror 0] + 2.3}]
set middle_stripe [expr {[lindex $y_mirror end] - 2.3}]
set bottom_stripe [expr {$y_d2 - 2.6}]
foreach y [list $top_stripe $middle_stripe] {
    draw::rect psd [expr {$x0 - 0.6}] [expr {$y - 0.15}] [expr {$x0 + 55.6}] [expr {$y + 0.15}]
    draw::rect psc [expr {$x0 - 0.53}] [expr {$y - 0.08}] [expr {$x0 + 55.53}] [expr {$y + 0.08}]
    draw::rect metal1 [expr {$x0 - 0.6}] [expr {$y - 0.15}] [expr {$x0 + 55.6}] [expr {$y + 0.15}]
}
draw::rect psd [expr {$x0 - 0.6}] [expr {$bottom_stripe - 0.15}] [expr {$x0 + 67.0}] [expr {$bottom_stripe + 0.15}]
draw::rect psc [expr {$x0 - 0.53}] [expr {$bottom_stripe - 0.08}] [expr {$x0 + 66.93}] [expr {$bottom_stripe + 0.08}]
draw::rect metal1 [expr {$x0 - 0.6}] [expr {$bottom_stripe - 0.15}] [expr {$x0 + 67.0}] [expr {$bottom_stripe + 0.15}]
foreach x1 [list [expr {$x0 - 0.6}] [expr {$x0 + 55.3}]] {
    draw::rect psd $x1 [expr {$middle_stripe - 0.15}] [expr {$x1 + 0.3}] [expr {$top_stripe + 0.15}]
    draw::rect psc [expr {$x1 + 0.07}] [expr {$middle_stripe - 0.08}] [expr {$x1 + 0.23}] [expr {$top_stripe + 0.08}]
    draw::rect metal1 $x1 [expr {$middle_stripe - 0.15}] [expr {$x1 + 0.3}] [expr {$top_stripe + 0.15}]
}

# Driver replica: MD1 to MD5 left to right on the upper row, MD6 to MD10 back on the lower row
puts "pb_bias: drawing the driver and Rc replicas"
for {set position 0} {$position < 5} {incr position} {
    set xc [expr {$x0 + ($position + 0.5) * $pitch}]
    draw::device sg13_lv_nmos nmos_MD[expr {$position + 1}] $xc $y_d1 w 3 l 10 nf 1 m 1 \
        topc 1 botc 1 viasrc 0 viadrn 0 viagate 0
    draw::device sg13_lv_nmos nmos_MD[expr {10 - $position}] $xc $y_d2 w 3 l 10 nf 1 m 1 \
        topc 1 botc 1 viasrc 0 viadrn 0 viagate 0
    if {$position < 4} {
        foreach y [list $y_d1 $y_d2] {
            draw::hline metal1 [expr {$xc + 5.19}] [expr {$xc + $pitch - 5.19}] $y 0.28
        }
    }
}

# Strap the replica gates (xr), tie MD1's drain to them and link the two rows
draw::rect metal1 [expr {$x0 + 0.52}] [expr {$y_d1 + 1.64}] [expr {$x0 + 54.48}] [expr {$y_d1 + 1.80}]
draw::rect metal1 [expr {$x0 + 0.52}] [expr {$y_d1 - 1.80}] [expr {$x0 + 57.44}] [expr {$y_d1 - 1.64}]
draw::rect metal1 [expr {$x0 + 0.52}] [expr {$y_d2 + 1.64}] [expr {$x0 + 54.48}] [expr {$y_d2 + 1.80}]
draw::rect metal1 [expr {$x0 + 0.18}] [expr {$y_d1 + 1.0}] [expr {$x0 + 0.6}] [expr {$y_d1 + 1.80}]
draw::via via1 [expr {$x0 + 5.5}] [expr {$y_d1 - 1.72}] 0.32
draw::via via1 [expr {$x0 + 5.5}] [expr {$y_d2 + 1.72}] 0.32
draw::vline metal2 [expr {$x0 + 5.5}] [expr {$y_d1 - 1.72}] [expr {$y_d2 + 1.72}] 0.32

# Take d5 down to the lower row on Metal2
draw::via via1 [expr {$x0 + 54.69}] $y_d1
draw::via via1 [expr {$x0 + 54.69}] $y_d2
draw::vline metal2 [expr {$x0 + 54.69}] [expr {$y_d1 + 0.1}] [expr {$y_d2 - 0.1}] 0.26

# Take MD10's source to the vssf trunk, which runs on down to its port
draw::via via1 [expr {$x0 + 0.31}] $y_d2
draw::hline metal2 $col_pn2 [expr {$x0 + 0.41}] $y_d2 0.26
draw::via via2 $col_pn2 $y_d2 0.32
draw::rect metal3 [expr {$col_pn2 - 0.15}] 0 [expr {$col_pn2 + 0.15}] [expr {$y_d2 + 0.15}]

# Rc replica MRC3, MRC2, MRC1 to the right of MD5, gate contacts on top only
set rc_xs [list [expr {$x0 + 58.5}] [expr {$x0 + 61.5}] [expr {$x0 + 64.5}]]
foreach xc $rc_xs name {MRC3 MRC2 MRC1} {
    draw::device sg13_lv_nmos nmos_$name $xc $y_d1 w 3 l 2 nf 1 m 1 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
}
draw::hline metal1 [expr {$x0 + 59.69}] [expr {$x0 + 60.31}] $y_d1 0.28
draw::hline metal1 [expr {$x0 + 62.69}] [expr {$x0 + 63.31}] $y_d1 0.28
draw::rect metal1 [expr {$x0 + 57.18}] [expr {$y_d1 - 1.80}] [expr {$x0 + 57.44}] [expr {$y_d1 - 1.3}]
draw::rect metal1 [expr {$x0 + 57.52}] [expr {$y_d1 + 1.64}] [expr {$x0 + 65.48}] [expr {$y_d1 + 1.80}]
draw::rect metal1 [expr {$x0 + 65.4}] [expr {$y_d1 + 1.3}] [expr {$x0 + 65.82}] [expr {$y_d1 + 1.80}]
draw::via via1 [expr {$x0 + 65.69}] $y_d1
draw::hline metal2 [expr {$x0 + 65.59}] $col_vrc $y_d1 0.26
draw::via via2 $col_vrc $y_d1 0.32

# Pass MF below the Rc replica: drain on vbn, source on ibias_int, gate on vdd
set mf_x [expr {$x0 + 61.5}]
draw::device sg13_lv_nmos nmos_MF $mf_x $y_d2 w 1 l 10 nf 1 m 1 \
    topc 1 botc 1 viasrc 0 viadrn 0 viagate 0
draw::via via1 [expr {$mf_x - 5.19}] $y_d2
draw::hline metal2 [expr {$mf_x - 5.29}] $col_vbn $y_d2 0.26
draw::via via2 $col_vbn $y_d2 0.32
draw::via via1 [expr {$mf_x + 5.19}] $y_d2
draw::via via1 [expr {$mf_x + 4.5}] [expr {$y_d2 + 0.72}] 0.32
draw::hline metal2 [expr {$mf_x + 4.5}] $col_vdd [expr {$y_d2 + 0.72}] 0.32
draw::via via2 $col_vdd [expr {$y_d2 + 0.72}] 0.32

# PMOS row: MP, MRS, then the vbpc chain MBT2, MBT1, MBC4 to MBC1, in one well on vdd
puts "pb_bias: drawing the PMOS row"
set mp_x [expr {$x0 + 4.0}]
set mrs_x [expr {$x0 + 9.6}]
set mbt_xs [list [expr {$x0 + 17.6}] [expr {$x0 + 28.8}]]
set mbc_xs [list [expr {$x0 + 36.0}] [expr {$x0 + 39.0}] [expr {$x0 + 42.0}] [expr {$x0 + 45.0}]]
draw::device sg13_lv_pmos pmos_MP $mp_x $y_p w 1 l 2.5 nf 2 m 1 \
    topc 1 botc 1 viasrc 0 viadrn 0 viagate 0
draw::device sg13_lv_pmos pmos_MRS $mrs_x $y_p w 1 l 2.5 nf 1 m 1 \
    topc 1 botc 1 viasrc 0 viadrn 0 viagate 0
foreach xc $mbt_xs name {MBT2 MBT1} {
    draw::device sg13_lv_pmos pmos_$name $xc $y_p w 0.25 l 10 nf 1 m 1 \
        topc 1 botc 1 viasrc 0 viadrn 0 viagate 0
}
foreach xc $mbc_xs name {MBC4 MBC3 MBC2 MBC1} {
    draw::device sg13_lv_pmos pmos_$name $xc $y_p w 4 l 2 nf 1 m 1 \
        topc 1 botc 1 viasrc 0 viadrn 0 viagate 0
}

# Tie MP's gates to its middle strip (vbp) and on to MRS's gate
draw::rect metal1 [expr {$mp_x - 2.67}] [expr {$y_p + 0.64}] [expr {$mrs_x - 1.0}] [expr {$y_p + 0.80}]
draw::rect metal1 [expr {$mp_x - 0.13}] [expr {$y_p + 0.4}] [expr {$mp_x + 0.13}] [expr {$y_p + 0.7}]

# Chain the vbpc devices source to drain on Metal1 at the row centre
set chain [list [expr {$mrs_x + 1.44}] [expr {[lindex $mbt_xs 0] - 5.22}] \
               [expr {[lindex $mbt_xs 0] + 5.22}] [expr {[lindex $mbt_xs 1] - 5.22}] \
               [expr {[lindex $mbt_xs 1] + 5.22}] [expr {[lindex $mbc_xs 0] - 1.19}]]
foreach {left right} $chain {
    draw::hline metal1 $left $right $y_p 0.16
}
foreach xc [lrange $mbc_xs 0 2] {
    draw::hline metal1 [expr {$xc + 1.19}] [expr {$xc + 1.81}] $y_p 0.28
}

# Strap the vbpc gates and close the diode at MBC1's drain
draw::rect metal1 [expr {[lindex $mbt_xs 0] - 4.98}] [expr {$y_p + 0.265}] [expr {[lindex $mbt_xs 1] + 4.98}] [expr {$y_p + 0.425}]
draw::rect metal1 [expr {[lindex $mbt_xs 1] + 4.4}] [expr {$y_p + 0.265}] [expr {[lindex $mbt_xs 1] + 4.78}] [expr {$y_p + 2.30}]
draw::rect metal1 [expr {[lindex $mbt_xs 1] + 4.4}] [expr {$y_p + 2.14}] [expr {[lindex $mbc_xs end] + 0.98}] [expr {$y_p + 2.30}]
draw::rect metal1 [expr {[lindex $mbc_xs end] + 0.9}] [expr {$y_p + 1.8}] [expr {[lindex $mbc_xs end] + 1.32}] [expr {$y_p + 2.30}]

# Draw the shared well and its tap
set tap_y [expr {$y_p + 2.85}]
draw::rect nwell [expr {$x0 + 0.5}] [expr {$y_p - 2.5}] [expr {$x0 + 47.0}] [expr {$tap_y + 0.49}]
draw::rect nsd [expr {$x0 + 0.8}] [expr {$tap_y - 0.18}] [expr {$x0 + 46.7}] [expr {$tap_y + 0.18}]
draw::rect metal1 [expr {$x0 + 0.85}] [expr {$tap_y - 0.13}] [expr {$x0 + 46.65}] [expr {$tap_y + 0.13}]
draw::rect nsc [expr {$x0 + 0.9}] [expr {$tap_y - 0.08}] [expr {$x0 + 46.6}] [expr {$tap_y + 0.08}]

# Feed vdd from the tap to MP's outer strips and MRS's source, and on to MF's gate
draw::hline metal2 [expr {$mp_x - 2.98}] [expr {$mrs_x + 1.54}] [expr {$y_p + 0.25}] 0.26
foreach x [list [expr {$mp_x - 2.88}] [expr {$mp_x + 2.88}] [expr {$mrs_x + 1.44}]] {
    draw::via via1 $x [expr {$y_p + 0.25}]
}
draw::vline metal2 [expr {$mp_x - 2.88}] [expr {$y_p + 0.25}] $tap_y 0.26
draw::via via1 [expr {$mp_x - 2.88}] $tap_y 0.32
draw::via via1 [expr {$x0 + 46.0}] $tap_y 0.32
draw::hline metal2 [expr {$x0 + 46.0}] $col_vdd $tap_y 0.32
draw::via via2 $col_vdd $tap_y 0.32
draw::vline metal3 $col_vdd $tap_y [expr {$y_d2 + 0.72}] 0.3

# Take vbp from MP's middle strip to its trunk
draw::via via1 $mp_x [expr {$y_p - 0.25}]
draw::hline metal2 $col_vbp [expr {$mp_x + 0.1}] [expr {$y_p - 0.25}] 0.26
draw::via via2 $col_vbp [expr {$y_p - 0.25}] 0.32
dict lappend trunk vbp [expr {$y_p - 0.25}]

# Take vrc from MRS's drain down to the Rc replica
draw::via via1 [expr {$mrs_x - 1.44}] [expr {$y_p - 0.25}]
draw::hline metal2 [expr {$mrs_x - 1.54}] $col_vrc [expr {$y_p - 0.25}] 0.26
draw::via via2 $col_vrc [expr {$y_p - 0.25}] 0.32
draw::vline metal3 $col_vrc [expr {$y_p - 0.25}] $y_d1 0.3

# Take vbpc from MBC1's drain to its trunk
draw::via via1 [expr {[lindex $mbc_xs end] + 1.19}] [expr {$y_p - 1.0}]
draw::hline metal2 [expr {[lindex $mbc_xs end] + 1.09}] $col_vbpc [expr {$y_p - 1.0}] 0.26
draw::via via2 $col_vbpc [expr {$y_p - 1.0}] 0.32
dict lappend trunk vbpc [expr {$y_p - 1.0}]

# Draw the Metal3 trunks over the rows that each one joins
puts "pb_bias: drawing the trunks"
foreach pair {{pn1 1 2} {pn2 2 3} {pn3 3 4} {bn1 1 2} {bn2 2 3} {bn3 3 4}} {
    lassign $pair net upper lower
    set ys [dict get $trunk $net]
    draw::vline metal3 [dict get $column $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
}
foreach net {vbp vbpc} {
    set ys [dict get $trunk $net]
    draw::vline metal3 [dict get $column $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
}
draw::vline metal3 $col_pn2 $y_d2 [expr {[lindex $y_mirror end] + 0.5}] 0.3
draw::vline metal3 $col_vbn $y_d2 [expr {[lindex $y_mirror 0] + 1.53}] 0.3

# Label the ports
puts "pb_bias: labelling ports"
draw::pin vbp metal3 [expr {$col_vbp - 0.15}] [expr {$y_p - 0.55}] [expr {$col_vbp + 0.15}] [expr {$y_p - 0.1}]
draw::pin vbpc metal3 [expr {$col_vbpc - 0.15}] [expr {$y_p - 1.3}] [expr {$col_vbpc + 0.15}] [expr {$y_p - 0.85}]
draw::pin vbn metal3 [expr {$col_vbn - 0.15}] [expr {$y_d2 - 0.15}] [expr {$col_vbn + 0.15}] [expr {$y_d2 + 0.3}]
draw::pin vrc metal3 [expr {$col_vrc - 0.15}] [expr {$y_d1 - 0.15}] [expr {$col_vrc + 0.15}] [expr {$y_d1 + 0.3}]
draw::pin vdd metal1 [expr {$x0 + 20.0}] [expr {$tap_y - 0.13}] [expr {$x0 + 21.0}] [expr {$tap_y + 0.13}]
draw::pin vssf metal3 [expr {$col_pn2 - 0.15}] 0 [expr {$col_pn2 + 0.15}] 0.5
draw::pin vss metal1 [expr {$x0 + 20.0}] [expr {$bottom_stripe - 0.15}] [expr {$x0 + 21.0}] [expr {$bottom_stripe + 0.15}]
draw::hline metal2 [expr {$mf_x + 5.09}] $right_edge $y_d2 0.26
draw::pin ibias_int metal2 [expr {$right_edge - 0.5}] [expr {$y_d2 - 0.13}] $right_edge [expr {$y_d2 + 0.13}]

select top cell
puts "pb_bias: bounding box [box values] um"
gds write build/pb_bias.gds
quit -noprompt
