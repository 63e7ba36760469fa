drc off
load clkgen
source [file join [file dirname [info script]] draw.tcl]

# cell kinds as transistor pairs: gate net, nmos strip nets, pmos strip nets (left to right)
set kinds {
    inv   {{a {y vss} {y vdd}}}
    inv2  {{a {vss y vss} {vdd y vdd}}}
    nand2 {{a {y mid} {y vdd}} {b {mid vss} {y vdd}}}
    nor2  {{a {y vss} {mid vdd}} {b {y vss} {y mid}}}
}

# placement maps, left to right: name, kind, nets, nmos width, pmos width, length
set input_cells {
    in1  nor2  {a clk b halt y ckb} 0.74 2.24 0.13
    in2  inv   {a ckb y ck}         1    2    0.13
    pdi  inv   {a pd y pdb}         0.5  1    0.13
    ckd  inv   {a ck y ckd}         0.5  1    0.13
    s1   nand2 {a pdb b ckd y sb1}  0.5  0.5  0.13
    q1   nand2 {a sb1 b stop1 y run1} 0.5 0.5 0.13
    qb1  nand2 {a pdb b run1 y stop1} 0.5 0.5 0.13
    s2   nand2 {a run1 b ck y sb2}  0.5  0.5  0.13
    q2   nand2 {a sb2 b stop2 y run2} 0.5 0.5 0.13
    qb2  nand2 {a pdb b run2 y stop2} 0.5 0.5 0.13
    halt nor2  {a pdb b run1 y halt} 0.5 1   0.13
    g1   nor2  {a stop1 b ckb y req1} 1 4    0.13
    g2   nor2  {a stop2 b ck y req2} 1  4    0.13
    r1   nand2 {a rst_n b pdb y rn1} 1  1    0.13
    r3   inv   {a rn1 y rn2}        0.5  1    0.13
    r2   inv   {a rn2 y rst}        1    2    0.13
    r4   inv   {a rn1 y rstb}       1    2    0.13
}
set phase_cells {
    sb   inv   {a otherb y ob}      0.3  1.5  0.13
    off  nor2  {a other b ob y off} 0.5  2    0.13
    dl1  inv   {a off y dlm}        0.5  1    3.5
    dl2  inv   {a dlm y enable}     0.5  1    3.5
    req  nand2 {a req b enable y n} 1    1    0.13
    e1   inv   {a n y x}            1    2    0.13
    e2   inv   {a x y xb}           1    2    0.13
    dll1 inv   {a x y dllm}         0.5  1    2.5
    dll2 inv   {a dllm y xd}        0.5  1    2.5
    late nor2  {a x b xd y yb}      1    4    0.13
    l1   inv   {a yb y y}           1    2    0.13
    de   inv2  {a xb y pe}          1.2  2.4  0.13
    deb  inv2  {a x y peb}          1.2  2.4  0.13
    dp   inv2  {a yb y p}           1.2  2.4  0.13
    dpb  inv2  {a y y pb}           1.2  2.4  0.13
}

# block nets that meet the phase bus, and what each phase block's ports join
set bus_ports {other otherb p pb pe peb}
set phase_nets(1) {req req1 other p2 otherb p2b p p1 pb p1b pe p1e peb p1eb}
set phase_nets(2) {req req2 other p1 otherb p1b p p2 pb p2b pe p2e peb p2eb}

# the array's phase bus
set bus_nets {p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb}
set bus_y 14

# heights, bottom up
set ptap_y 35.4
set nmos_top 38.2
set track_pitch 0.6
set ntap_gap 0.6

# lanes and tracks
set lane_pitch 0.6
set pair_gap 0.3
set block_gap 1.2
set left_edge 0

proc name_net {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

proc snap {x} {
    return [expr {round($x * 200) / 200.0}]
}

# strip centres of a device, relative to its centre
proc strips {nf length} {
    set pitch [expr {$length + 0.38}]
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend result [expr {($k - $nf / 2.0) * $pitch}]
    }
    return $result
}

# one pair with its lanes, relative to the pair's centre
# a lane is {x net side}, side n, p or both; the gate lane is {x net gate}
proc plan_pair {gate nets_n nets_p length} {
    set nf [expr {[llength $nets_n] - 1}]
    set xs [strips $nf $length]
    set best {}
    foreach flip_n {0 1} {
        foreach flip_p {0 1} {
            set n [expr {$flip_n ? [lreverse $nets_n] : $nets_n}]
            set p [expr {$flip_p ? [lreverse $nets_p] : $nets_p}]
            set lanes {}
            set clash 0
            foreach x $xs a $n b $p {
                set routed_n [expr {$a ne "vss"}]
                set routed_p [expr {$b ne "vdd"}]
                if {$routed_n && $routed_p} {
                    if {$a ne $b} {set clash 1}
                    lappend lanes [list $x $a both]
                } elseif {$routed_n} {
                    lappend lanes [list $x $a n]
                } elseif {$routed_p} {
                    lappend lanes [list $x $b p]
                }
            }
            if {!$clash && ($best eq "" || [llength $lanes] < [llength [lindex $best 2]])} {
                set best [list $n $p $lanes]
            }
        }
    }
    if {$best eq ""} {error "no orientation of pair $nets_n / $nets_p keeps its lanes apart"}
    lassign $best n p lanes

    global lane_pitch
    foreach offset {0 0.35 -0.35 0.6 -0.6 0.86 -0.86 1.12 -1.12} {
        set free 1
        foreach lane $lanes {
            if {abs([lindex $lane 0] - $offset) < $lane_pitch - 0.001} {set free 0}
        }
        if {$free} break
    }
    if {!$free} {error "no room for the gate lane of $gate"}
    return [list $n $p $lanes [list $offset $gate gate] $xs]
}

# devices of a pair at centre x
proc draw_pair {name xc nf length wn wp nets_n nets_p} {
    global nmos_top pmos_bottom ptap_y ntap_y
    set activ [expr {$nf * $length + ($nf - 1) * 0.38 + 0.68}]

    set fn [expr {$wn / $nf}]
    set left [expr {$xc - $activ / 2.0}]
    box [format %.3fum $left] [format %.3fum [expr {$nmos_top - $fn - 0.55}]] [format %.3fum $left] [format %.3fum [expr {$nmos_top - $fn - 0.55}]]
    magic::gencell sg13g2::sg13_lv_nmos ${name}_n w $fn l $length nf $nf topc 1 botc 0 viagate 0 conn_gates 1
    set got [box values]
    if {abs([lindex $got 3] - $nmos_top) > 0.002 || abs([lindex $got 0] + [lindex $got 2] - 2 * $xc) > 0.002} {
        error "nmos ${name}_n placed at $got"
    }

    set fp [expr {$wp / $nf}]
    set left [expr {$xc - $activ / 2.0 - 0.31}]
    box [format %.3fum $left] [format %.3fum $pmos_bottom] [format %.3fum $left] [format %.3fum $pmos_bottom]
    magic::gencell sg13g2::sg13_lv_pmos ${name}_p w $fp l $length nf $nf topc 0 botc 1 viagate 0 conn_gates 1
    set got [box values]
    if {abs([lindex $got 1] - $pmos_bottom) > 0.002 || abs([lindex $got 0] + [lindex $got 2] - 2 * $xc) > 0.002} {
        error "pmos ${name}_p placed at $got"
    }

    # rail strips straight to the ties
    set mid_n [expr {$nmos_top - 0.37 - $fn / 2.0}]
    set mid_p [expr {$pmos_bottom + 0.37 + $fp / 2.0}]
    foreach x [strips $nf $length] a $nets_n b $nets_p {
        set x [expr {$xc + $x}]
        if {$a eq "vss"} {rect m1 [expr {$x - 0.13}] $ptap_y [expr {$x + 0.13}] $mid_n}
        if {$b eq "vdd"} {rect m1 [expr {$x - 0.13}] $mid_p [expr {$x + 0.13}] [expr {$ntap_y + 0.3}]}

        # the generator's strips of a narrow device are under the Metal1 and Metal2 minimum areas
        rect m1 [expr {$x - 0.13}] [expr {$mid_n - 0.35}] [expr {$x + 0.13}] $mid_n
        rect m1 [expr {$x - 0.13}] $mid_p [expr {$x + 0.13}] [expr {$mid_p + 0.35}]
        rect m2 [expr {$x - 0.1}] [expr {$mid_n - 0.75}] [expr {$x + 0.1}] $mid_n
        rect m2 [expr {$x - 0.1}] $mid_p [expr {$x + 0.1}] [expr {$mid_p + 0.75}]
    }
    return [list $mid_n $mid_p]
}

# cell list expanded to pairs: {name kind pair-index gate nmos-nets pmos-nets wn wp length nf}
proc expand {cells} {
    global kinds
    set pairs {}
    foreach {name kind ports wn wp length} $cells {
        set k 0
        foreach pair [dict get $kinds $kind] {
            lassign $pair gate nets_n nets_p
            set map [list mid ${name}_mid]
            foreach {port net} $ports {lappend map $port $net}
            set local {}
            foreach net [concat [list $gate] $nets_n $nets_p] {
                set mapped [expr {[dict exists $map $net] ? [dict get $map $net] : $net}]
                lappend local $mapped
            }
            set nf [expr {[llength $nets_n] - 1}]
            lappend pairs [list ${name}_$k [lindex $local 0] [lrange $local 1 $nf+1] [lrange $local $nf+2 end] $wn $wp $length $nf]
            incr k
        }
    }
    return $pairs
}

# pair centres of a block from x0, and the block's right edge
proc place_block {pairs x0} {
    global pair_gap
    set placed {}
    set edge $x0
    foreach pair $pairs {
        lassign $pair name gate nets_n nets_p wn wp length nf
        set plan [plan_pair $gate $nets_n $nets_p $length]
        lassign $plan n p lanes gate_lane
        set activ [expr {$nf * $length + ($nf - 1) * 0.38 + 0.68}]
        set low [expr {-$activ / 2.0 - 0.31}]
        set high [expr {$activ / 2.0 + 0.31}]
        foreach lane [concat $lanes [list $gate_lane]] {
            set low [expr {min($low, [lindex $lane 0] - 0.2)}]
            set high [expr {max($high, [lindex $lane 0] + 0.2)}]
        }
        set xc [snap [expr {$edge + $pair_gap - $low}]]
        set edge [expr {$xc + $high}]
        lappend placed [list $name $xc $plan $pair]
    }
    return [list $placed $edge]
}

# lanes of placed pairs, with x absolute: {x net side}
proc block_lanes {placed shift} {
    set result {}
    foreach item $placed {
        lassign $item name xc plan
        lassign $plan n p lanes gate_lane
        foreach lane [concat $lanes [list $gate_lane]] {
            lassign $lane x net side
            lappend result [list [expr {$xc + $x + $shift}] $net $side]
        }
    }
    return $result
}

# left-edge track assignment of the spans of the routed nets
proc assign_tracks {spans} {
    set order [lsort -real -index 1 $spans]
    set ends {}
    set result {}
    foreach span $order {
        lassign $span net low high
        set track -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 0.5 < $low} {set track $t; break}
        }
        if {$track < 0} {
            lappend ends $high
            set track [expr {[llength $ends] - 1}]
        } else {
            lset ends $track $high
        }
        dict set result $net $track
    }
    return [list $result [llength $ends]]
}

proc spans_of {lanes skip} {
    set low {}
    set high {}
    foreach lane $lanes {
        lassign $lane x net
        if {[lsearch -exact $skip $net] >= 0} continue
        if {![dict exists $low $net] || $x < [dict get $low $net]} {dict set low $net $x}
        if {![dict exists $high $net] || $x > [dict get $high $net]} {dict set high $net $x}
    }
    set spans {}
    dict for {net x} $low {
        lappend spans [list $net [expr {$x - 0.25}] [expr {[dict get $high $net] + 0.25}]]
    }
    return $spans
}

# placement
set input_pairs [expand $input_cells]
set phase_pairs [expand $phase_cells]
lassign [place_block $input_pairs $left_edge] input_placed input_edge
set phase_x(1) [snap [expr {$input_edge + $block_gap}]]
lassign [place_block $phase_pairs 0] phase_placed phase_width
set phase_x(2) [snap [expr {$phase_x(1) + $phase_width + $block_gap}]]
set right_edge [expr {$phase_x(2) + $phase_width + 1.5}]

# the phase block's own nets take the same tracks in both blocks, so that both phases are drawn alike
set phase_lanes [block_lanes $phase_placed 0]
lassign [assign_tracks [spans_of $phase_lanes [concat $bus_ports req]]] phase_tracks phase_count

# nets between blocks: req1 and req2 run to the same end, so that both carry the same wire
set global_lanes [block_lanes $input_placed 0]
foreach block {1 2} {
    foreach lane [block_lanes $phase_placed $phase_x($block)] {
        lassign $lane x net side
        if {$net eq "req"} {lappend global_lanes [list $x [dict get $phase_nets($block) req] $side]}
    }
}
set global_spans {}
set clock_end 0
foreach span [spans_of $global_lanes {rst rstb}] {
    if {[lindex $span 0] in {req1 req2}} {set clock_end [expr {max($clock_end, [lindex $span 2])}]}
}
foreach span [spans_of $global_lanes {rst rstb}] {
    lassign $span net low high
    if {$net in {clk rst_n pd}} {set low [expr {$left_edge - 1}]}
    if {$net in {req1 req2}} {set high $clock_end}
    lappend global_spans [list $net $low $high]
}
lassign [assign_tracks $global_spans] global_tracks global_count

# track 0 holds the pads of the lines down to the phase bus
set track_y0 [expr {$nmos_top + 0.55}]
set track_count [expr {1 + $phase_count + $global_count}]
set pmos_bottom [expr {$track_y0 + ($track_count - 1) * $track_pitch + 0.55}]
set widest 0
foreach {name kind ports wn wp length} [concat $input_cells $phase_cells] {
    set widest [expr {max($widest, $wp / ([string match inv2 $kind] ? 2.0 : 1.0))}]
}
set ntap_y [expr {$pmos_bottom + $widest + 0.68 + $ntap_gap}]

proc track_y {track} {
    global track_y0 track_pitch
    return [expr {$track_y0 + $track * $track_pitch}]
}

# the drops all run from the bottom of the bus to track 0, so every phase line has the same wire
set drop_low $bus_y
set drop_high [expr {$track_y0 + 0.3}]
set drops {}

proc drop {x net} {
    global drop_low drop_high bus_y bus_nets track_y0 drops
    set k [lsearch -exact $bus_nets $net]
    if {$k < 0} {error "$net is no bus line"}
    rect m4 [expr {$x - 0.15}] $drop_low [expr {$x + 0.15}] $drop_high
    via via3 $x [expr {$bus_y + 2 * $k + 0.5}] 0.2
    rect m3 [expr {$x - 0.2}] [expr {$track_y0 - 0.2}] [expr {$x + 0.2}] [expr {$track_y0 + 0.2}]
    via via3 $x $track_y0 0.2
    lappend drops $x
}

# one lane: an M2 strap from a strip, or an M1 strap from the gates, to its track or drop pad
proc lane {x net side mid_n mid_p y} {
    global nmos_top pmos_bottom
    if {$side eq "gate"} {
        rect m1 [expr {$x - 0.15}] [expr {$nmos_top - 0.23}] [expr {$x + 0.15}] [expr {$pmos_bottom + 0.23}]
        via via1 $x $y 0.2
        rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        via via2 $x $y 0.2
        return
    }
    set low [expr {$side eq "p" ? $y - 0.25 : $mid_n}]
    set high [expr {$side eq "n" ? $y + 0.25 : $mid_p}]
    rect m2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
    via via2 $x $y 0.2
}

proc draw_block {placed shift rename} {
    global phase_tracks global_tracks phase_count nmos_top pmos_bottom
    set ends {}
    foreach item $placed {
        lassign $item name xc plan pair
        lassign [lrange $pair 1 end] gate nets_n nets_p wn wp length nf
        lassign $plan n p lanes gate_lane
        set xc [expr {$xc + $shift}]
        set prefix [expr {[dict exists $rename prefix] ? [dict get $rename prefix] : ""}]
        lassign [draw_pair $prefix$name $xc $nf $length $wn $wp $n $p] mid_n mid_p

        # gate pads joined to an offset gate lane
        set offset [lindex $gate_lane 0]
        if {$offset != 0} {
            set a [expr {min(0, $offset) + $xc - 0.15}]
            set b [expr {max(0, $offset) + $xc + 0.15}]
            rect m1 $a [expr {$nmos_top - 0.23}] $b [expr {$nmos_top - 0.07}]
            rect m1 $a [expr {$pmos_bottom + 0.07}] $b [expr {$pmos_bottom + 0.23}]
        }

        foreach l [concat $lanes [list $gate_lane]] {
            lassign $l x net side
            set x [expr {$xc + $x}]
            set name_out [expr {[dict exists $rename $net] ? [dict get $rename $net] : $net}]
            if {[dict exists $rename $net] == 0 && [dict exists $phase_tracks $net] && $prefix ne ""} {
                set y [track_y [expr {1 + [dict get $phase_tracks $net]}]]
            } elseif {[dict exists $global_tracks $name_out]} {
                set y [track_y [expr {1 + $phase_count + [dict get $global_tracks $name_out]}]]
            } else {
                lane $x $name_out $side $mid_n $mid_p [track_y 0]
                drop $x $name_out
                continue
            }
            lane $x $name_out $side $mid_n $mid_p $y
            dict lappend ends $name_out [list $x $y]
        }
    }
    return $ends
}

proc track {net points {low ""} {high ""}} {
    set xs {}
    foreach point $points {lappend xs [lindex $point 0]}
    set y [lindex $points 0 1]
    set xs [lsort -real $xs]
    if {$low eq ""} {set low [expr {[lindex $xs 0] - 0.25}]}
    if {$high eq ""} {set high [expr {[lindex $xs end] + 0.25}]}
    rect m3 $low [expr {$y - 0.15}] $high [expr {$y + 0.15}]
    return $y
}

# substrate and well ties
set row_left [expr {$left_edge - 1.5}]
box [format %.3fum $row_left] ${ptap_y}um [format %.3fum $right_edge] [expr {$ptap_y + 0.3}]um
sg13g2::subconn_draw
pin vss m1 [expr {$row_left + 0.5}] [expr {$ptap_y + 0.15}]
rect nwell $row_left [expr {$pmos_bottom + 0.06}] $right_edge [expr {$ntap_y + 1.3}]
rect nsc [expr {$row_left + 1}] $ntap_y [expr {$right_edge - 1}] [expr {$ntap_y + 0.3}]
rect nsd [expr {$row_left + 0.93}] [expr {$ntap_y - 0.07}] [expr {$right_edge - 0.93}] [expr {$ntap_y + 0.37}]
rect m1 [expr {$row_left + 0.95}] $ntap_y [expr {$right_edge - 0.95}] [expr {$ntap_y + 0.3}]
pin vdd m1 [expr {$row_left + 1.5}] [expr {$ntap_y + 0.15}]

# devices, lanes and drops
set global_ends [draw_block $input_placed 0 {}]
foreach block {1 2} {
    set rename [concat $phase_nets($block) [list prefix ph${block}_]]
    set ends [draw_block $phase_placed $phase_x($block) $rename]
    dict for {net points} $ends {
        if {[dict exists $global_tracks $net]} {
            foreach point $points {dict lappend global_ends $net $point}
        } else {
            track $net $points
        }
    }
}

# tracks between blocks, with the input pins on the far side from the bus
dict for {net points} $global_ends {
    set low ""
    set high ""
    if {$net in {clk rst_n pd}} {set low $row_left}
    if {$net in {req1 req2}} {set high $clock_end}
    set y [track $net $points $low $high]
    if {$net in {clk rst_n pd}} {
        pin $net m3 [expr {$row_left + 0.2}] $y
    } else {
        name_net $net m3 [lindex $points 0 0] $y
    }
}

# phase bus, every line from the first drop to the edge
set bus_left [expr {[tcl::mathfunc::min {*}$drops] - 1}]
set bus_right [expr {$right_edge + 1}]
foreach net $bus_nets k {0 1 2 3 4 5 6 7 8 9} {
    set y [expr {$bus_y + 2 * $k}]
    rect m3 $bus_left $y $bus_right [expr {$y + 1}]
    pin $net m3 [expr {$bus_right - 0.5}] [expr {$y + 0.5}]
}

select top cell
set output [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "clkgen.gds"}]
gds write $output
quit -noprompt
