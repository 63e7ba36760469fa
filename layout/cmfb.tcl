drc off
load cmfb
source [file join [file dirname [info script]] draw.tcl]

# switches left to right: name, left net, right net, phase
# the n half is the p half mirrored about the centre line
set switches {
    {1bp vcm bsp p1} {2bp outp bsp p2} {2tp cmc tsp p2} {1tp vbcm tsp p1}
    {1tn tsn vbcm p1} {2tn tsn cmc p2} {2bn bsn outn p2} {1bn bsn vcm p1}
}

# capacitors left to right: name, size, top-plate net and bottom-plate net, and where each
# plate drops to the channel, from the centre
# dummies at both ends give the sense capacitors the same neighbours on either side. The drops
# sit between the switch risers, because both reach the channel on metal4.
set capacitors {
    {dl 15 vcm vcm 3 -3} {ccp 15 cmc outp 0 -3} {csp 10 tsp bsp 3.8 -1.2}
    {csn 10 tsn bsn -3.8 1.2} {ccn 15 cmc outn 0 3} {dr 15 vcm vcm -3 3}
}

# heights, bottom up
set phase_low {p1 p2}
set phase_high {p1b p2b}
set ptap_y 3.8
set nmos_y 4.8
set pmos_y 7.6
set ntap_y 11.4
set high_y 13
set channel_y 18
set channel {vcm vbcm bsp tsp outp cmc outn tsn bsn}
set cap_y 38

set pitch 5
set switch_x 28.1
set gap 1.4
set left -2
set right 96

proc line_y {net} {
    global channel channel_y
    set k [lsearch -exact $channel $net]
    if {$k < 0} {error "no channel line for $net"}
    return [expr {$channel_y + 2 * $k}]
}

proc phase_y {phase} {
    global phase_low phase_high high_y
    set k [lsearch -exact $phase_low $phase]
    if {$k >= 0} {return [expr {2 * $k + 0.5}]}
    set k [lsearch -exact $phase_high $phase]
    if {$k >= 0} {return [expr {$high_y + 2 * $k + 0.5}]}
    error "no phase line for $phase"
}

# phase lines and channel
foreach net [concat $phase_low $phase_high] {
    set y [phase_y $net]
    rect m3 $left [expr {$y - 0.5}] $right [expr {$y + 0.5}]
    pin $net m3 [expr {$left + 0.5}] $y
}
foreach net $channel {
    set y [line_y $net]
    rect m3 $left $y $right [expr {$y + 1}]
    if {[lsearch -exact {bsp tsp bsn tsn} $net] >= 0} {
        box [expr {$left + 0.5}]um [expr {$y + 0.5}]um [expr {$left + 0.5}]um [expr {$y + 0.5}]um
        label $net c m3
    } else {
        pin $net m3 [expr {$left + 0.5}] [expr {$y + 0.5}]
    }
}

# substrate and well ties under and over the switch row
set row_left [expr {$switch_x - 2}]
set row_right [expr {$switch_x + $pitch * [llength $switches] + 1}]
box ${row_left}um ${ptap_y}um ${row_right}um [expr {$ptap_y + 0.3}]um
sg13g2::subconn_draw
pin vss m1 [expr {$row_left + 1}] [expr {$ptap_y + 0.15}]
rect nwell $row_left [expr {$pmos_y - 0.2}] $row_right [expr {$ntap_y + 1}]
rect nsc [expr {$row_left + 1}] $ntap_y [expr {$row_right - 1}] [expr {$ntap_y + 0.3}]
rect nsd [expr {$row_left + 0.93}] [expr {$ntap_y - 0.07}] [expr {$row_right - 0.93}] [expr {$ntap_y + 0.37}]
rect m1 [expr {$row_left + 0.95}] $ntap_y [expr {$row_right - 0.95}] [expr {$ntap_y + 0.3}]
pin vdd m1 [expr {$row_left + 2}] [expr {$ntap_y + 0.15}]

# one transmission gate; its left and right terminals rise on metal4 to their channel lines
proc transmission_gate {name xl left_net right_net phase} {
    global nmos_y pmos_y
    set xr [expr {$xl + 3}]
    set device [expr {$xl + 1}]
    set centre [expr {$device + 0.405}]

    box ${device}um ${nmos_y}um ${device}um ${nmos_y}um
    magic::gencell sg13g2::sg13_lv_nmos sw_${name}_n w 1 l 0.13 nf 1 topc 0
    box [expr {$device - 0.31}]um ${pmos_y}um [expr {$device - 0.31}]um ${pmos_y}um
    magic::gencell sg13g2::sg13_lv_pmos sw_${name}_p w 2 l 0.13 nf 1 botc 0

    # left strip to the left riser, right strip to the right riser
    foreach y [list [expr {$nmos_y + 0.87}] [expr {$pmos_y + 1.31}]] {
        rect m3 [expr {$xl - 0.5}] [expr {$y - 0.25}] [expr {$centre - 0.155}] [expr {$y + 0.25}]
        rect m3 [expr {$centre + 0.155}] [expr {$y - 0.25}] [expr {$xr + 0.5}] [expr {$y + 0.25}]
        via via2 [expr {$centre - 0.255}] $y 0.2
        via via2 [expr {$centre + 0.255}] $y 0.2
        via via3 $xl $y 0.2
        via via3 $xr $y 0.2
    }
    foreach x [list $xl $xr] net [list $left_net $right_net] {
        set y [line_y $net]
        rect m4 [expr {$x - 0.5}] [expr {$nmos_y + 0.62}] [expr {$x + 0.5}] [expr {$y + 1}]
        via via3 $x [expr {$y + 0.5}] 0.2
    }

    # nmos gate down to its phase line, pmos gate up to the complement
    set low [phase_y $phase]
    set high [phase_y ${phase}b]
    rect m2 [expr {$centre - 0.15}] [expr {$low - 0.3}] [expr {$centre + 0.15}] [expr {$nmos_y + 0.25}]
    via via2 $centre $low 0.2
    rect m2 [expr {$centre - 0.15}] [expr {$pmos_y + 2.53}] [expr {$centre + 0.15}] [expr {$high + 0.3}]
    via via2 $centre $high 0.2
}

set x $switch_x
foreach item $switches {
    lassign $item name left_net right_net phase
    transmission_gate $name $x $left_net $right_net $phase
    set x [expr {$x + $pitch}]
}

# capacitor plates down to the channel: bottom plate on metal5, top plate on TopMetal1
proc drop {x net top_layer top} {
    set y [line_y $net]
    via via3 $x [expr {$y + 0.5}] 0.2
    rect m4 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$y + 2.5}]
    via via4 $x [expr {$y + 2}] 0.61
    if {$top_layer eq "m5"} {
        rect m5 [expr {$x - 0.5}] [expr {$y + 1.5}] [expr {$x + 0.5}] $top
    } else {
        rect m5 [expr {$x - 0.75}] [expr {$y + 1.5}] [expr {$x + 0.75}] [expr {$y + 3.5}]
        via via5 $x [expr {$y + 3}] 0.62
        rect m6 [expr {$x - 1}] [expr {$y + 2}] [expr {$x + 1}] $top
    }
}

set x 0
foreach item $capacitors {
    lassign $item name size top_net bottom_net top_drop bottom_drop
    set half [expr {$size / 2.0 + 0.6}]
    set xc [expr {$x + $half}]
    box ${x}um ${cap_y}um ${x}um ${cap_y}um
    magic::gencell sg13g2::cap_cmim c_$name w $size l $size
    drop [expr {$xc + $bottom_drop}] $bottom_net m5 [expr {$cap_y + 0.5}]
    drop [expr {$xc + $top_drop}] $top_net m6 [expr {$cap_y + 1.2}]
    set x [expr {$x + 2 * $half + $gap}]
}

select top cell
set output [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "cmfb.gds"}]
gds write $output
quit -noprompt
