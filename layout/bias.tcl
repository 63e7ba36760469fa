drc off
units microns
set cell $env(LAYOUT_CELL)
load $cell

# reference lines on Metal4, bottom up
set port_lines {vbn vbp vbcn vbcp vbcm}
set line_pitch 1.0

proc fmt {value} {
    return [format %.3f $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {name layer x y} {
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    label $name c $layer
    port make
}

proc tag {name layer x y} {
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    label $name c $layer
}

# riser points: Metal2 lines and Metal1 rails that a net's riser must reach
proc reach {net kind y} {
    global points
    lappend points($net) [list $kind $y]
}

# geometry of one finger placed with its lower left corner at x y
proc finger_shape {type w l x y} {
    set active_x [expr {$type eq "pmos" ? $x + 0.31 : $x}]
    set active_y [expr {$y + 0.37}]
    set top [expr {$y + $w + ($type eq "pmos" ? 0.68 : 0.55)}]
    return [dict create \
        source [expr {$active_x + 0.15}] drain [expr {$active_x + $l + 0.53}] \
        strip_low [expr {$active_y + 0.07}] top $top \
        gate_left [expr {$active_x + 0.4}] gate_right [expr {$active_x + $l + 0.28}] \
        left $active_x right [expr {$active_x + $l + 0.68}]]
}

# one row of fingers {name type w l x gate source drain}, then its channel: a Metal2 line for
# each net of buses, bottom up, and the rail of rail_net, into which its strips run straight
proc row {y fingers buses rail_net} {
    global riser channels

    # a gate that is neither source nor drain goes on a gate line, the others are strapped
    set line_nets {}
    foreach finger $fingers {
        lassign $finger name type w l x gate source drain
        if {$gate ne $source && $gate ne $drain && [lsearch -exact $line_nets $gate] < 0} {
            lappend line_nets $gate
        }
    }

    set channel 0
    set pads {}
    foreach finger $fingers {
        lassign $finger name type w l x gate source drain
        set on_line [expr {[lsearch -exact $line_nets $gate] >= 0}]
        box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
        magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 topc 0 botc 1 \
            viasrc 0 viadrn 0 viagate [expr {$on_line ? 100 : 0}]
        set shape [finger_shape $type $w $l $x $y]
        dict set shapes($name) shape $shape
        set channel [expr {max($channel, [dict get $shape top])}]
        set bottom [expr {$y + 0.045}]
        set low [expr {[dict get $shape strip_low] + 0.1}]
        if {$on_line} {
            lappend pads [list $gate [dict get $shape gate_left] [dict get $shape gate_right]]
        } elseif {$gate eq $source} {
            set left [dict get $shape left]
            rect m1 [expr {$left + 0.02}] $bottom [expr {$left + 0.6}] $low
        } else {
            set right [dict get $shape right]
            rect m1 [expr {$right - 0.6}] $bottom [expr {$right - 0.02}] $low
        }
    }

    set bus_y [dict create]
    set k 0
    foreach net $buses {
        dict set bus_y $net [expr {$channel + 0.65 + $k}]
        incr k
    }
    set rail_y [expr {$channel + 0.65 + $k + 0.15}]

    # sources and drains
    set reached [dict create]
    foreach finger $fingers {
        lassign $finger name type w l x gate source drain
        set shape [dict get $shapes($name) shape]
        foreach terminal {source drain} net [list $source $drain] {
            set strip [dict get $shape $terminal]
            set low [dict get $shape strip_low]
            if {$net eq $rail_net} {
                rect m1 [expr {$strip - 0.13}] $low [expr {$strip + 0.13}] [expr {$rail_y + 0.2}]
                continue
            }
            if {![dict exists $bus_y $net]} {error "row at $y has no line for $net"}
            set line [dict get $bus_y $net]
            rect m1 [expr {$strip - 0.13}] $low [expr {$strip + 0.13}] [expr {$line + 0.2}]
            via via1 $strip $line
            dict lappend reached $net $strip
        }
    }
    dict for {net xs} $reached {
        set line [dict get $bus_y $net]
        if {[info exists riser($net)]} {
            lappend xs $riser($net)
            reach $net m2 $line
        }
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$line - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$line + 0.2}]
    }

    # gate lines, which must not pass over a gate of another net
    foreach net $line_nets {
        set xs [list $riser($net)]
        foreach pad $pads {
            lassign $pad gate left right
            if {$gate eq $net} {lappend xs $left $right}
        }
        set low [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        foreach pad $pads {
            lassign $pad gate left right
            if {$gate ne $net && $right > $low && $left < $high} {
                error "gate line $net crosses the gate of $gate"
            }
        }
        rect m2 $low [expr {$y + 0.005}] $high [expr {$y + 0.295}]
        reach $net m2 [expr {$y + 0.15}]
    }

    dict set channels $y $bus_y
    return $rail_y
}

# substrate and well tie rails, Metal1 run out to the net's riser
proc ptap_rail {y x1 x2} {
    global riser
    box [fmt $x1]um [fmt $y]um [fmt $x2]um [fmt [expr {$y + 0.3}]]um
    sg13g2::subconn_draw
    rect m1 [expr {$riser(vss) - 0.3}] $y $x1 [expr {$y + 0.3}]
    reach vss m1 [expr {$y + 0.15}]
}

proc ntap_rail {y x1 x2} {
    global riser
    rect nsc $x1 $y $x2 [expr {$y + 0.3}]
    rect nsd [expr {$x1 - 0.07}] [expr {$y - 0.07}] [expr {$x2 + 0.07}] [expr {$y + 0.37}]
    rect m1 [expr {$riser(vdd) - 0.3}] $y [expr {$x2 + 0.05}] [expr {$y + 0.3}]
    reach vdd m1 [expr {$y + 0.15}]
}

# risers, with the via stack down from each rail and onto each reference line
proc risers {} {
    global riser points port_lines line_pitch
    foreach net [array names points] {
        set x $riser($net)
        set ys {}
        foreach point $points($net) {
            lassign $point kind y
            lappend ys $y
            if {$kind eq "m1"} {
                via via1 $x $y
                rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            }
            via via2 $x $y
        }
        set k [lsearch -exact $port_lines $net]
        if {$k >= 0} {
            set y [expr {0.5 + $k * $line_pitch}]
            lappend ys $y
            via via3 $x $y
        }
        rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
}

proc reference_lines {nets x1 x2} {
    global port_lines line_pitch
    foreach net $nets {
        set y [expr {0.5 + [lsearch -exact $port_lines $net] * $line_pitch}]
        rect m4 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        pin $net m4 [expr {$x1 + 0.3}] $y
    }
}

# columns of a matched row: one letter a finger, D a dummy; a letter's entry may carry its own
# finger width
proc columns {map pitch offset spec} {
    set fingers {}
    set count [dict create]
    set k 0
    foreach letter [split $map ""] {
        set x [expr {$offset + $k * $pitch}]
        lassign [dict get $spec $letter] names gate source drain width
        dict incr count $letter
        set n [dict get $count $letter]
        set name [lindex $names [expr {($n - 1) % [llength $names]}]]_$n
        lappend fingers [list $name $x $gate $source $drain $width]
        incr k
    }
    return $fingers
}

proc sized {fingers type w l} {
    set out {}
    foreach finger $fingers {
        lassign $finger name x gate source drain width
        if {$width eq ""} {set width $w}
        lappend out [list $name $type $width $l $x $gate $source $drain]
    }
    return $out
}

if {$cell eq "bias_core"} {

    # risers, nearest the rows first
    set k 1
    foreach net {deg top1 top2 top3 top4 vbcm vbcp vbcn vbp vbn vss vdd} {
        set riser($net) [expr {-1.5 - $k * $line_pitch}]
        incr k
    }
    set field_left [expr {$riser(vdd) - 1.0}]

    # power-down nets rise right of the rows they serve, so pd enters at the top edge
    set riser(pd) 32.5
    set riser(pdb) 40.0
    set riser(nbpd) 56.0

    # vbn mirror: xm1 (A), the four 4x shares of the degenerated side (M) and xnbp (N), each
    # symmetric about the centre column, with a dummy at each end
    set mirror [columns DMMAMMNMMAMMD 7.68 0 {
        D {xdn vss vss vss}
        A {xm1 vbn vss vbn}
        M {{xm2a xm2b xm2d xm2e xm2e xm2d xm2b xm2a} vbn src deg}
        N {xnbp vbn vss nbpd}
    }]
    set mirror_right [expr {13 * 7.68 - 1.0}]

    # vbp mirror, xm3 (A), xm4 (B), xpcm (C) and xpbn (P), and under it their cascodes, centred
    # on the same axis; each cascode keeps the single finger of its ota counterpart
    set tops [columns DABCPCBAD 3.68 0 {
        D {xdp vdd vdd vdd}
        A {xm3 vbp vdd top1}
        B {xm4 vbp vdd top2}
        C {xpcm vbp vdd top4}
        P {xpbn vbp vdd top3}
    }]
    set cascodes [columns DABPCD 3.68 6.02 {
        D {xdc vdd vdd vdd}
        A {xm3c vbcp top1 vbn}
        B {xm4c vbcp top2 vbp}
        P {xpbnc vbcp top3 vbcn 8}
        C {xpcmc vbcp top4 vbcm}
    }]
    set pmos_right 48.0

    # resistor, ten segments in series between two dummies, right of the vbn mirror
    set resistor_x [expr {$mirror_right + 5.0}]
    set segment 59.46
    set resistor_y 7.0
    set reference_right [expr {$resistor_x + 10.0}]

    reference_lines $port_lines $field_left $reference_right

    ptap_rail 6.0 -1.0 [expr {$reference_right - 0.5}]
    set y [row 7.0 [sized $mirror nmos 15 6] {nbpd vbn deg src} vss]
    ptap_rail $y -1.0 [expr {$resistor_x - 1.5}]
    set src_y [expr {[dict get [dict get $channels 7.0] src]}]

    set n2_y [expr {$y + 1.0}]
    set y [row $n2_y [list \
        {xm2c nmos 30 3 0 vbcn deg m2cd} \
        {xdbcn nmos 3 6 4.68 vbcn vss vbcn} \
        {xdcm nmos 10 2 13.36 vbcm vss vbcm} \
        {xoffn nmos 1 1 20 pd vss vbn} \
        {xoffcn nmos 1 1 22.68 pd vss vbcn} \
        {xoffcm nmos 1 1 25.36 pd vss vbcm} \
        {xinvn nmos 1 1 28.04 pd vss pdb} \
        {xswc nmos 2 0.5 44 pdb m2cd vbp} \
        {xswn nmos 2 0.5 47 pdb nbpd vbcp}] {m2cd vbp deg vbcn vbcm vbn pdb nbpd vbcp} vss]
    ptap_rail $y -1.0 [expr {$resistor_x - 1.5}]

    # the power-down lines lift the upper rail beyond the latch-up reach of the middle of xm2c,
    # so a tie runs up the left edge of the row between its two rails
    box -1.3um [fmt [expr {$n2_y - 1.0}]]um -1.0um [fmt [expr {$y + 0.3}]]um
    sg13g2::subconn_draw

    # one n-well over both pmos rows, with a tie rail below, between and above them
    set well_bottom [expr {$y + 1.7}]
    set y [expr {$well_bottom + 1.0}]
    ntap_rail $y 0 [expr {$pmos_right - 1.0}]
    set p2_y [expr {$y + 1.0}]
    set y [row $p2_y [concat [sized $cascodes pmos 16 1] \
        [list [list xdbcp pmos 3 2 [expr {6.02 + 6 * 3.68 + 1.0}] vbcp vdd vbcp]] [list \
        {xinvp pmos 1 1 34 pd vdd pdb} \
        {xoffp pmos 1 1 41.5 pdb vdd vbp} \
        {xoffcp pmos 1 1 44.18 pdb vdd vbcp}]] \
        {top1 top2 top3 top4 vbn vbp vbcn vbcm vbcp pdb} vdd]
    ntap_rail $y 0 [expr {$pmos_right - 1.0}]
    set p1_y [expr {$y + 1.0}]
    set y [row $p1_y [sized $tops pmos 24 2] {top1 top2 top3 top4} vdd]
    ntap_rail $y 0 [expr {$pmos_right - 1.0}]
    rect nwell -1.0 $well_bottom $pmos_right [expr {$y + 1.3}]
    set cell_top [expr {$y + 1.3}]

    # resistor: dummies at both ends and every segment end of theirs on vss, the chain
    # starting on src at the bottom of the first segment and ending on vss at the last
    box [fmt $resistor_x]um [fmt $resistor_y]um [fmt $resistor_x]um [fmt $resistor_y]um
    magic::gencell sg13g2::rsil xr w 0.5 l $segment nx 12 bar 0 guard 0 vias 0

    # the generator leaves the box on the bodies of the segments, which is where they are
    # taken from here
    lassign [box values] left bottom right top
    set centre_y [expr {($bottom + $top) / 2.0}]
    set pad_top [expr {$centre_y + $segment / 2.0 + 0.2}]
    set pad_bottom [expr {$centre_y - $segment / 2.0 - 0.2}]
    for {set k 0} {$k < 12} {incr k} {
        set column($k) [expr {$left + 0.25 + 0.68 * $k}]
    }
    proc jumper {a b y} {
        rect m1 [expr {$a - 0.23}] [expr {$y - 0.15}] [expr {$b + 0.23}] [expr {$y + 0.15}]
    }
    for {set k 1} {$k < 11} {incr k 2} {
        jumper $column($k) $column([expr {$k + 1}]) $pad_top
    }
    for {set k 2} {$k < 11} {incr k 2} {
        jumper $column($k) $column([expr {$k + 1}]) $pad_bottom
    }
    foreach k {0 11} side {-1 1} {
        set x $column($k)
        set outer [expr {$x + $side * 0.8}]
        rect m1 [expr {min($x, $outer) - 0.23}] [expr {$pad_top - 0.15}] \
            [expr {max($x, $outer) + 0.23}] [expr {$pad_top + 0.15}]
        rect m1 [expr {$outer - 0.13}] 6.2 [expr {$outer + 0.13}] [expr {$pad_top + 0.15}]
        rect m1 [expr {min($x, $outer) - 0.23}] [expr {$pad_bottom - 0.15}] \
            [expr {max($x, $outer) + 0.23}] [expr {$pad_bottom + 0.15}]
    }

    # src runs from its line in the mirror's channel over to the first segment
    set x $column(1)
    rect m2 [expr {$mirror_right - 20.0}] [expr {$src_y - 0.2}] [expr {$x + 0.15}] [expr {$src_y + 0.2}]
    rect m2 [expr {$x - 0.15}] [expr {$pad_bottom - 0.15}] [expr {$x + 0.15}] [expr {$src_y + 0.2}]
    rect m1 [expr {$x - 0.23}] [expr {$pad_bottom - 0.15}] [expr {$x + 0.23}] [expr {$pad_bottom + 0.15}]
    via via1 $x $pad_bottom

    risers
    rect m3 [expr {$riser(pd) - 0.2}] [expr {$n2_y + 0.15}] [expr {$riser(pd) + 0.2}] $cell_top
    pin pd m3 $riser(pd) [expr {$cell_top - 0.2}]

    pin vss m1 -0.5 6.15
    pin vdd m1 [expr {$riser(vdd) - 0.15}] [expr {$y + 0.15}]
    set lines [dict get $channels $p1_y]
    foreach net {top1 top2 top3 top4} {
        tag $net m2 [expr {$riser($net) + 0.5}] [dict get $lines $net]
    }
    set lines [dict get $channels 7.0]
    tag deg m2 [expr {$riser(deg) + 0.5}] [dict get $lines deg]
    tag src m2 [expr {$mirror_right + 1.0}] $src_y

} elseif {$cell eq "bias_start"} {

    set k 1
    foreach net {vbcp vbp vbn vss vdd} {
        set riser($net) [expr {-1.5 - $k * $line_pitch}]
        incr k
    }
    set riser(sense) 24.0
    set riser(pd) 29.5
    set field_left [expr {$riser(vdd) - 1.0}]
    set right 32.0

    reference_lines {vbn vbp vbcp} $field_left $right

    ptap_rail 6.0 -1.0 [expr {$right - 3.0}]
    set y [row 7.0 {
        {xsdn nmos 7.5 6 0 vbn vss sense}
        {xsip nmos 1 1 8.68 sense vss vbp}
        {xsic nmos 1 1 11.36 sense vss vbcp}
        {xsoff nmos 1 1 26 pd vss sense}
    } {sense vbp vbcp} vss]
    ptap_rail $y -1.0 [expr {$right - 3.0}]
    set start_lines [dict get $channels 7.0]

    # the pull-up, 20 um long, alone in its well
    set well_bottom [expr {$y + 1.7}]
    set p_y [expr {$well_bottom + 1.5}]
    set y [row $p_y {
        {xsup pmos 0.5 20 0 pd vdd sense}
    } {sense} vdd]
    ntap_rail $y 0 21.0
    set cell_top [expr {$y + 1.3}]
    rect nwell -1.0 $well_bottom 22.0 $cell_top

    risers
    rect m3 [expr {$riser(pd) - 0.2}] 7.15 [expr {$riser(pd) + 0.2}] $cell_top
    pin pd m3 $riser(pd) [expr {$cell_top - 0.2}]

    pin vss m1 -0.5 6.15
    pin vdd m1 [expr {$riser(vdd) - 0.15}] [expr {$y + 0.15}]
    tag sense m2 [expr {$riser(sense) - 1.0}] [dict get $start_lines sense]

} else {
    error "no cell $cell in this script"
}

select top cell
set output [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "$cell.gds"}]
gds write $output
quit -noprompt
